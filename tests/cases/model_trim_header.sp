* header stand-in for the tests of benches/model_trim.sp
.param vdd=3.3
.param vddd=1.2
.temp 27
