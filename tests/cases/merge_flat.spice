* flat netlist of a made-up cell, as Magic writes it
.subckt cell_flat VSS OUT
+ IN
X0 A# IN B# VSS sg13_hv_nmos ad=1p pd=2u as=2p ps=4u w=1u l=2u
X1 B# IN A# VSS sg13_hv_nmos ad=3p pd=6u as=5p ps=10u w=1u l=2u
X2 A# IN B# VSS sg13_hv_nmos ad=1p pd=2u as=1p ps=2u w=1u l=3u
X3 VSS VSS VSS VSS sg13_hv_nmos ad=1p pd=2u as=0 ps=0 w=1u l=2u
X4 OUT B# VSS rppd l=10u w=1u
C0 A# VSS 0
C1 A# OUT 1.5f
C2 FLOAT# VSS 2f $ **FLOATING
.ends
