* device_range_garbled.sp    a width that is no number
.subckt garbled A B VSS
XM1 A B VSS VSS sg13_hv_nmos w=1x0u l=2u ng=1 m=1
.ends garbled
