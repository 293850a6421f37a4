* device_range_finger.sp    fingers of 10.5 um
.subckt finger A B VDDA
XM1 A B VDDA VDDA sg13_hv_pmos w=21u l=2u ng=2 m=1
.ends finger
