* device_range_long.sp    one gate 10.5 um long
.subckt long A B VSS
XM1 A B VSS VSS sg13_hv_nmos w=5u l=10u ng=1 m=1
XM2 A B VSS VSS sg13_hv_nmos w=5u l=10.5u ng=1 m=1
.ends long
