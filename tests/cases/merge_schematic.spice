* schematic of the same made-up cell
.subckt cell IN OUT VSS
XM1 A IN B VSS sg13_hv_nmos w=2u l=2u ng=2 m=1
XM2 A IN B VSS sg13_hv_nmos w=1u l=3u ng=1 m=1
XR1 OUT B VSS rppd w=1u l=10u
.ends
