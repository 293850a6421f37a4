v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* follower_amp.sch    two-stage PMOS-input follower, sensor drain
* ============================================================================} -300 -450 0 0 0.3 0.3 {}
C {iopin.sym} -250 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -250 -270 0 0 {name=p2 lab=VSS}
C {ipin.sym} -250 -240 0 0 {name=p3 lab=EN}
C {ipin.sym} -250 -210 0 0 {name=p4 lab=ENB}
C {iopin.sym} -250 -180 0 0 {name=p5 lab=IB}
C {ipin.sym} -250 -150 0 0 {name=p6 lab=INP}
C {ipin.sym} -250 -120 0 0 {name=p7 lab=INN}
C {opin.sym} -250 -90 0 0 {name=p8 lab=OUT}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MSW l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=PB}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=IB}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VSS}
T {IB leg switch} 60 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -200 0 0 {name=MPB l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -170 0 1 {name=l5 lab=PB}
C {lab_pin.sym} -20 -200 0 0 {name=l6 lab=PB}
C {lab_pin.sym} 20 -230 0 1 {name=l7 lab=VDDA}
C {lab_pin.sym} 20 -200 0 1 {name=l8 lab=VDDA}
T {bias diode, 5 uA unit} 60 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -200 0 0 {name=MPT1 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 -170 0 1 {name=l9 lab=TAIL}
C {lab_pin.sym} 180 -200 0 0 {name=l10 lab=PB}
C {lab_pin.sym} 220 -230 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 220 -200 0 1 {name=l12 lab=VDDA}
T {tail unit, 5 uA} 260 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -200 0 0 {name=MPT2 l=4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -170 0 1 {name=l13 lab=TAIL}
C {lab_pin.sym} 380 -200 0 0 {name=l14 lab=PB}
C {lab_pin.sym} 420 -230 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 420 -200 0 1 {name=l16 lab=VDDA}
T {tail unit, 5 uA} 460 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -200 0 0 {name=MPO l=4u w=8u ng=1 m=24 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -170 0 1 {name=l17 lab=OUT}
C {lab_pin.sym} 1480 -200 0 0 {name=l18 lab=PB}
C {lab_pin.sym} 1520 -230 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1520 -200 0 1 {name=l20 lab=VDDA}
T {120 uA output source} 1560 -245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 0 0 0 {name=MP1A l=10u w=32.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 220 30 0 1 {name=l21 lab=NM}
C {lab_pin.sym} 180 0 0 0 {name=l22 lab=INN}
C {lab_pin.sym} 220 -30 0 1 {name=l23 lab=TAIL}
C {lab_pin.sym} 220 0 0 1 {name=l24 lab=TAIL}
T {pair unit, INN side} 260 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 0 0 0 {name=MP2A l=10u w=32.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l25 lab=N1}
C {lab_pin.sym} 980 0 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 1020 -30 0 1 {name=l27 lab=TAIL}
C {lab_pin.sym} 1020 0 0 1 {name=l28 lab=TAIL}
T {pair unit, INP side} 1060 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 0 0 0 {name=MP1B l=10u w=32.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 1 {name=l29 lab=NM}
C {lab_pin.sym} 380 0 0 0 {name=l30 lab=INN}
C {lab_pin.sym} 420 -30 0 1 {name=l31 lab=TAIL}
C {lab_pin.sym} 420 0 0 1 {name=l32 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1200 0 0 0 {name=MP2B l=10u w=32.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 1 {name=l33 lab=N1}
C {lab_pin.sym} 1180 0 0 0 {name=l34 lab=INP}
C {lab_pin.sym} 1220 -30 0 1 {name=l35 lab=TAIL}
C {lab_pin.sym} 1220 0 0 1 {name=l36 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 0 0 0 {name=MP1C l=10u w=32.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l37 lab=NM}
C {lab_pin.sym} 580 0 0 0 {name=l38 lab=INN}
C {lab_pin.sym} 620 -30 0 1 {name=l39 lab=TAIL}
C {lab_pin.sym} 620 0 0 1 {name=l40 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 0 0 0 {name=MP2C l=10u w=32.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1420 30 0 1 {name=l41 lab=N1}
C {lab_pin.sym} 1380 0 0 0 {name=l42 lab=INP}
C {lab_pin.sym} 1420 -30 0 1 {name=l43 lab=TAIL}
C {lab_pin.sym} 1420 0 0 1 {name=l44 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 0 0 0 {name=MP1D l=10u w=32.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 820 30 0 1 {name=l45 lab=NM}
C {lab_pin.sym} 780 0 0 0 {name=l46 lab=INN}
C {lab_pin.sym} 820 -30 0 1 {name=l47 lab=TAIL}
C {lab_pin.sym} 820 0 0 1 {name=l48 lab=TAIL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 0 0 0 {name=MP2D l=10u w=32.5u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 30 0 1 {name=l49 lab=N1}
C {lab_pin.sym} 1580 0 0 0 {name=l50 lab=INP}
C {lab_pin.sym} 1620 -30 0 1 {name=l51 lab=TAIL}
C {lab_pin.sym} 1620 0 0 1 {name=l52 lab=TAIL}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 200 0 0 {name=MN3A1 l=10u w=45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 170 0 1 {name=l53 lab=NM}
C {lab_pin.sym} 180 200 0 0 {name=l54 lab=NM}
C {lab_pin.sym} 220 230 0 1 {name=l55 lab=NMS}
C {lab_pin.sym} 220 200 0 1 {name=l56 lab=VSS}
T {mirror unit, L 20 um stack} 260 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 300 0 0 {name=MN3A2 l=10u w=45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 220 270 0 1 {name=l57 lab=NMS}
C {lab_pin.sym} 180 300 0 0 {name=l58 lab=NM}
C {lab_pin.sym} 220 330 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 220 300 0 1 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 200 0 0 {name=MN4A1 l=10u w=45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l61 lab=N1}
C {lab_pin.sym} 980 200 0 0 {name=l62 lab=NM}
C {lab_pin.sym} 1020 230 0 1 {name=l63 lab=N1S}
C {lab_pin.sym} 1020 200 0 1 {name=l64 lab=VSS}
T {Vgs matches driver} 1060 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MN4A2 l=10u w=45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 270 0 1 {name=l65 lab=N1S}
C {lab_pin.sym} 980 300 0 0 {name=l66 lab=NM}
C {lab_pin.sym} 1020 330 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1020 300 0 1 {name=l68 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 200 0 0 {name=MN3B1 l=10u w=45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 170 0 1 {name=l69 lab=NM}
C {lab_pin.sym} 380 200 0 0 {name=l70 lab=NM}
C {lab_pin.sym} 420 230 0 1 {name=l71 lab=NMS}
C {lab_pin.sym} 420 200 0 1 {name=l72 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 300 0 0 {name=MN3B2 l=10u w=45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 270 0 1 {name=l73 lab=NMS}
C {lab_pin.sym} 380 300 0 0 {name=l74 lab=NM}
C {lab_pin.sym} 420 330 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 420 300 0 1 {name=l76 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 200 0 0 {name=MN4B1 l=10u w=45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 1 {name=l77 lab=N1}
C {lab_pin.sym} 1180 200 0 0 {name=l78 lab=NM}
C {lab_pin.sym} 1220 230 0 1 {name=l79 lab=N1S}
C {lab_pin.sym} 1220 200 0 1 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 300 0 0 {name=MN4B2 l=10u w=45u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l81 lab=N1S}
C {lab_pin.sym} 1180 300 0 0 {name=l82 lab=NM}
C {lab_pin.sym} 1220 330 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1220 300 0 1 {name=l84 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 200 0 0 {name=MN6 l=2u w=200u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l85 lab=OUT}
C {lab_pin.sym} 1480 200 0 0 {name=l86 lab=N1}
C {lab_pin.sym} 1520 230 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 1520 200 0 1 {name=l88 lab=VSS}
T {driver 85 uA, gm about 1 mS} 1560 155 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1700 0 0 0 {name=RZ w=2e-6 l=20e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1700 -30 0 0 {name=l89 lab=N1}
C {lab_pin.sym} 1700 30 0 0 {name=l90 lab=NZ}
T {zero above GBW} 1730 -45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1700 150 0 0 {name=CC model=cap_cmim w=70e-6 l=70e-6 m=5 spiceprefix=X}
C {lab_pin.sym} 1700 120 0 0 {name=l91 lab=NZ}
C {lab_pin.sym} 1700 180 0 0 {name=l92 lab=OUT}
T {36.8 pF, GBW 0.25 MHz at ff} 1730 105 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 200 0 0 {name=MC1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1920 170 0 1 {name=l93 lab=N1}
C {lab_pin.sym} 1880 200 0 0 {name=l94 lab=ENB}
C {lab_pin.sym} 1920 230 0 1 {name=l95 lab=VSS}
C {lab_pin.sym} 1920 200 0 1 {name=l96 lab=VSS}
T {driver gate clamp} 1960 155 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 200 0 0 {name=MC2 l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2120 170 0 1 {name=l97 lab=OUT}
C {lab_pin.sym} 2080 200 0 0 {name=l98 lab=ENB}
C {lab_pin.sym} 2120 230 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2120 200 0 1 {name=l100 lab=VSS}
T {output clamp} 2160 155 0 0 0.2 0.2 {}
C {ipin.sym} -250 -60 0 0 {name=p9 lab=PULLUP_GATE}
T {power-down pull-up} -100 430 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 530 0 0 {name=MUP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 500 0 1 {name=l101 lab=VDDA}
C {lab_pin.sym} -20 530 0 0 {name=l102 lab=PULLUP_GATE}
C {lab_pin.sym} 20 560 0 1 {name=l103 lab=PB}
C {lab_pin.sym} 20 530 0 1 {name=l104 lab=VDDA}
T {PB to VDDA in a few us} 40 470 0 0 0.2 0.2 {}
