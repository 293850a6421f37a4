* device_range_short.sp    NMOS at the PMOS minimum length
.subckt short A B VSS
XM1 A B VSS VSS sg13_hv_nmos w=2u l=0.4u ng=1 m=1
.ends short
