* schematic of the same made-up cell with a port that the layout lacks
.subckt cell IN OUT VSS EXTRA
XM1 A IN B VSS sg13_hv_nmos w=2u l=2u ng=2 m=1
.ends
