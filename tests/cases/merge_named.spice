* flat netlist of a made-up cell, as signoff extract writes it
.subckt cell IN OUT VSS
X0 A IN B VSS sg13_hv_nmos ad=1p pd=2u as=2p ps=4u w=1u l=2u pre_layout=0
X1 B IN A VSS sg13_hv_nmos ad=3p pd=6u as=5p ps=10u w=1u l=2u pre_layout=0
Rfloat0 net_1 0 1e15
Cw0 net_1 VSS 2e-15
Cw1 A OUT 1.5e-15
.ends
