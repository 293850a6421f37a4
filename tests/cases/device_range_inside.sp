* device_range_inside.sp    every device at a range limit
.subckt inside A B VSS VDDA
XM1 A B VSS VSS sg13_hv_nmos w=20u l=10u ng=2 m=1
XM2 A B VSS VSS sg13_hv_nmos l=0.45u w=0.3u ng=1 m=4
XM3 A B VDDA VDDA sg13_hv_pmos w=10u
+ l=0.4u ng=1 m=1
X4 A B VSS VSS sg13_hv_nmos ad=4.75p pd=25.38u as=8.5p ps=50.68u w=10u l=3u pre_layout=0
X5 VDDA A B VDDA sg13_hv_pmos ad=1.52p pd=8.38u w=8e-6 l=4e-6 pre_layout=0
XR1 A B rppd w=0.5u l=40u
.ends inside
