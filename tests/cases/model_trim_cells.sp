* cells stand-in for the tests of benches/model_trim.sp, none needed
