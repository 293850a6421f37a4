v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* vi_conv.sch    degenerated PMOS-pair V-I converter, 50 uS
* ============================================================================} -400 -400 0 0 0.25 0.25 {font=monospace}
C {iopin.sym} -400 -290 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -280 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -290 0 0 {name=p3 lab=EN}
C {ipin.sym} -40 -290 0 0 {name=p4 lab=ENB}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=IB}
C {ipin.sym} -280 -250 0 0 {name=p6 lab=INP}
C {ipin.sym} -160 -250 0 0 {name=p7 lab=INN}
C {opin.sym} -40 -250 0 0 {name=p8 lab=IOUT}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -110 0 0 {name=MB1 l=20u w=100u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -140 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -320 -110 0 0 {name=l2 lab=VP}
C {lab_pin.sym} -280 -80 0 1 {name=l3 lab=YB}
C {lab_pin.sym} -280 -110 0 1 {name=l4 lab=VDDA}
T {IB diode, tail density} -260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -110 0 0 {name=MB1C l=2u w=100u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -140 0 1 {name=l5 lab=YB}
C {lab_pin.sym} 40 -110 0 0 {name=l6 lab=VPC}
C {lab_pin.sym} 80 -80 0 1 {name=l7 lab=VP}
C {lab_pin.sym} 80 -110 0 1 {name=l8 lab=YB}
T {cascode, own well} 100 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 420 -110 0 0 {name=RB w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 420 -140 0 1 {name=l9 lab=VP}
C {lab_pin.sym} 420 -80 0 1 {name=l10 lab=VPC}
T {20k, 0.2 V cascode step} 460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -110 0 0 {name=MEN l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -140 0 1 {name=l11 lab=VPC}
C {lab_pin.sym} 760 -110 0 0 {name=l12 lab=EN}
C {lab_pin.sym} 800 -80 0 1 {name=l13 lab=IB}
C {lab_pin.sym} 800 -110 0 1 {name=l14 lab=VSS}
T {enable switch} 820 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 -110 0 0 {name=MB2 l=20u w=50u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -140 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 1120 -110 0 0 {name=l16 lab=VP}
C {lab_pin.sym} 1160 -80 0 1 {name=l17 lab=YB2}
C {lab_pin.sym} 1160 -110 0 1 {name=l18 lab=VDDA}
T {5 uA to NMOS bias} 1180 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -110 0 0 {name=MB2C l=2u w=50u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -140 0 1 {name=l19 lab=YB2}
C {lab_pin.sym} 1480 -110 0 0 {name=l20 lab=VPC}
C {lab_pin.sym} 1520 -80 0 1 {name=l21 lab=VNC2}
C {lab_pin.sym} 1520 -110 0 1 {name=l22 lab=YB2}
T {cascode} 1540 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 90 0 0 {name=MNBD l=2u w=40u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 60 0 1 {name=l23 lab=VNC2}
C {lab_pin.sym} -320 90 0 0 {name=l24 lab=VNC2}
C {lab_pin.sym} -280 120 0 1 {name=l25 lab=VNC}
C {lab_pin.sym} -280 90 0 1 {name=l26 lab=VSS}
T {upper cascode bias} -260 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 60 90 0 0 {name=RN w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 60 60 0 1 {name=l27 lab=VNC}
C {lab_pin.sym} 60 120 0 1 {name=l28 lab=VNB}
T {50k, 0.25 V cascode step} 100 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 90 0 0 {name=MNBC l=2u w=20u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 60 0 1 {name=l29 lab=VNB}
C {lab_pin.sym} 400 90 0 0 {name=l30 lab=VNC}
C {lab_pin.sym} 440 120 0 1 {name=l31 lab=XB}
C {lab_pin.sym} 440 90 0 1 {name=l32 lab=VSS}
T {cascode, mirror density} 460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 90 0 0 {name=MNBA l=10u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 60 0 1 {name=l33 lab=XB}
C {lab_pin.sym} 760 90 0 0 {name=l34 lab=VNB}
C {lab_pin.sym} 800 120 0 1 {name=l35 lab=ZB}
C {lab_pin.sym} 800 90 0 1 {name=l36 lab=VSS}
T {stack top} 820 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 90 0 0 {name=MNBB l=10u w=25u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 60 0 1 {name=l37 lab=ZB}
C {lab_pin.sym} 1120 90 0 0 {name=l38 lab=VNB}
C {lab_pin.sym} 1160 120 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 1160 90 0 1 {name=l40 lab=VSS}
T {stack bottom} 1180 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 90 0 0 {name=MT1 l=20u w=200u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 60 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1480 90 0 0 {name=l42 lab=VP}
C {lab_pin.sym} 1520 120 0 1 {name=l43 lab=T1}
C {lab_pin.sym} 1520 90 0 1 {name=l44 lab=VDDA}
T {0.035 % at 0.35 V Vov} 1540 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 290 0 0 {name=MT1C l=2u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 260 0 1 {name=l45 lab=T1}
C {lab_pin.sym} -320 290 0 0 {name=l46 lab=VPC}
C {lab_pin.sym} -280 320 0 1 {name=l47 lab=S1}
C {lab_pin.sym} -280 290 0 1 {name=l48 lab=T1}
T {tail cascode} -260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 290 0 0 {name=MT2 l=20u w=200u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 260 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 40 290 0 0 {name=l50 lab=VP}
C {lab_pin.sym} 80 320 0 1 {name=l51 lab=T2}
C {lab_pin.sym} 80 290 0 1 {name=l52 lab=VDDA}
T {0.035 % at 0.35 V Vov} 100 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 290 0 0 {name=MT2C l=2u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 260 0 1 {name=l53 lab=T2}
C {lab_pin.sym} 400 290 0 0 {name=l54 lab=VPC}
C {lab_pin.sym} 440 320 0 1 {name=l55 lab=S2}
C {lab_pin.sym} 440 290 0 1 {name=l56 lab=T2}
T {tail cascode} 460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 290 0 0 {name=M1 l=2u w=400u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 260 0 1 {name=l57 lab=S1}
C {lab_pin.sym} 760 290 0 0 {name=l58 lab=INP}
C {lab_pin.sym} 800 320 0 1 {name=l59 lab=D1}
C {lab_pin.sym} 800 290 0 1 {name=l60 lab=S1}
T {gm/Id 16} 820 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 290 0 0 {name=M2 l=2u w=400u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 260 0 1 {name=l61 lab=S2}
C {lab_pin.sym} 1120 290 0 0 {name=l62 lab=INN}
C {lab_pin.sym} 1160 320 0 1 {name=l63 lab=D2}
C {lab_pin.sym} 1160 290 0 1 {name=l64 lab=S2}
T {gm/Id 16} 1180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 290 0 0 {name=RDEG w=2e-6 l=259u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 260 0 1 {name=l65 lab=S1}
C {lab_pin.sym} 1500 320 0 1 {name=l66 lab=S2}
T {Rdeg 33.7k} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 490 0 0 {name=MN1C l=2u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 460 0 1 {name=l67 lab=D1}
C {lab_pin.sym} -320 490 0 0 {name=l68 lab=VNC}
C {lab_pin.sym} -280 520 0 1 {name=l69 lab=X1}
C {lab_pin.sym} -280 490 0 1 {name=l70 lab=VSS}
T {wide-swing cascode} -260 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 490 0 0 {name=MN1A l=20u w=200u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 460 0 1 {name=l71 lab=X1}
C {lab_pin.sym} 40 490 0 0 {name=l72 lab=D1}
C {lab_pin.sym} 80 520 0 1 {name=l73 lab=Z1}
C {lab_pin.sym} 80 490 0 1 {name=l74 lab=VSS}
T {stack, 0.05 % at L 40u} 100 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 490 0 0 {name=MN1B l=20u w=200u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 460 0 1 {name=l75 lab=Z1}
C {lab_pin.sym} 400 490 0 0 {name=l76 lab=D1}
C {lab_pin.sym} 440 520 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 440 490 0 1 {name=l78 lab=VSS}
T {stack} 460 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 490 0 0 {name=MN3D l=2u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 460 0 1 {name=l79 lab=IOUT}
C {lab_pin.sym} 760 490 0 0 {name=l80 lab=VNC2}
C {lab_pin.sym} 800 520 0 1 {name=l81 lab=W3}
C {lab_pin.sym} 800 490 0 1 {name=l82 lab=VSS}
T {avalanche guard} 820 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 490 0 0 {name=MN3C l=2u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 460 0 1 {name=l83 lab=W3}
C {lab_pin.sym} 1120 490 0 0 {name=l84 lab=VNC}
C {lab_pin.sym} 1160 520 0 1 {name=l85 lab=X3}
C {lab_pin.sym} 1160 490 0 1 {name=l86 lab=VSS}
T {output cascode} 1180 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 490 0 0 {name=MN3A l=20u w=200u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 460 0 1 {name=l87 lab=X3}
C {lab_pin.sym} 1480 490 0 0 {name=l88 lab=D1}
C {lab_pin.sym} 1520 520 0 1 {name=l89 lab=Z3}
C {lab_pin.sym} 1520 490 0 1 {name=l90 lab=VSS}
T {stack} 1540 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 690 0 0 {name=MN3B l=20u w=200u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 660 0 1 {name=l91 lab=Z3}
C {lab_pin.sym} -320 690 0 0 {name=l92 lab=D1}
C {lab_pin.sym} -280 720 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} -280 690 0 1 {name=l94 lab=VSS}
T {stack} -260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 690 0 0 {name=MN2C l=2u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 660 0 1 {name=l95 lab=D2}
C {lab_pin.sym} 40 690 0 0 {name=l96 lab=VNC}
C {lab_pin.sym} 80 720 0 1 {name=l97 lab=X2}
C {lab_pin.sym} 80 690 0 1 {name=l98 lab=VSS}
T {wide-swing cascode} 100 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 690 0 0 {name=MN2A l=20u w=200u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 660 0 1 {name=l99 lab=X2}
C {lab_pin.sym} 400 690 0 0 {name=l100 lab=D2}
C {lab_pin.sym} 440 720 0 1 {name=l101 lab=Z2}
C {lab_pin.sym} 440 690 0 1 {name=l102 lab=VSS}
T {stack} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 690 0 0 {name=MN2B l=20u w=200u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 660 0 1 {name=l103 lab=Z2}
C {lab_pin.sym} 760 690 0 0 {name=l104 lab=D2}
C {lab_pin.sym} 800 720 0 1 {name=l105 lab=VSS}
C {lab_pin.sym} 800 690 0 1 {name=l106 lab=VSS}
T {stack} 820 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 690 0 0 {name=MN4D l=2u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 660 0 1 {name=l107 lab=PG}
C {lab_pin.sym} 1120 690 0 0 {name=l108 lab=VNC2}
C {lab_pin.sym} 1160 720 0 1 {name=l109 lab=W4}
C {lab_pin.sym} 1160 690 0 1 {name=l110 lab=VSS}
T {avalanche guard} 1180 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 690 0 0 {name=MN4C l=2u w=80u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 660 0 1 {name=l111 lab=W4}
C {lab_pin.sym} 1480 690 0 0 {name=l112 lab=VNC}
C {lab_pin.sym} 1520 720 0 1 {name=l113 lab=X4}
C {lab_pin.sym} 1520 690 0 1 {name=l114 lab=VSS}
T {cascode} 1540 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 890 0 0 {name=MN4A l=20u w=200u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 860 0 1 {name=l115 lab=X4}
C {lab_pin.sym} -320 890 0 0 {name=l116 lab=D2}
C {lab_pin.sym} -280 920 0 1 {name=l117 lab=Z4}
C {lab_pin.sym} -280 890 0 1 {name=l118 lab=VSS}
T {stack} -260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 890 0 0 {name=MN4B l=20u w=200u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 860 0 1 {name=l119 lab=Z4}
C {lab_pin.sym} 40 890 0 0 {name=l120 lab=D2}
C {lab_pin.sym} 80 920 0 1 {name=l121 lab=VSS}
C {lab_pin.sym} 80 890 0 1 {name=l122 lab=VSS}
T {stack} 100 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 890 0 0 {name=MP1 l=20u w=200u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 860 0 1 {name=l123 lab=VDDA}
C {lab_pin.sym} 400 890 0 0 {name=l124 lab=PG}
C {lab_pin.sym} 440 920 0 1 {name=l125 lab=Y1}
C {lab_pin.sym} 440 890 0 1 {name=l126 lab=VDDA}
T {0.035 % at 0.35 V Vov} 460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 890 0 0 {name=MP1C l=2u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 860 0 1 {name=l127 lab=Y1}
C {lab_pin.sym} 760 890 0 0 {name=l128 lab=VPC}
C {lab_pin.sym} 800 920 0 1 {name=l129 lab=PG}
C {lab_pin.sym} 800 890 0 1 {name=l130 lab=Y1}
T {wide-swing cascode} 820 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 890 0 0 {name=MP2 l=20u w=200u ng=8 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 860 0 1 {name=l131 lab=VDDA}
C {lab_pin.sym} 1120 890 0 0 {name=l132 lab=PG}
C {lab_pin.sym} 1160 920 0 1 {name=l133 lab=Y2}
C {lab_pin.sym} 1160 890 0 1 {name=l134 lab=VDDA}
T {0.035 % at 0.35 V Vov} 1180 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 890 0 0 {name=MP2C l=2u w=200u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 860 0 1 {name=l135 lab=Y2}
C {lab_pin.sym} 1480 890 0 0 {name=l136 lab=VPC}
C {lab_pin.sym} 1520 920 0 1 {name=l137 lab=IOUT}
C {lab_pin.sym} 1520 890 0 1 {name=l138 lab=Y2}
T {output cascode} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1090 0 0 {name=MK1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1060 0 1 {name=l139 lab=D1}
C {lab_pin.sym} -320 1090 0 0 {name=l140 lab=ENB}
C {lab_pin.sym} -280 1120 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} -280 1090 0 1 {name=l142 lab=VSS}
T {clamp} -260 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1090 0 0 {name=MK2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1060 0 1 {name=l143 lab=D2}
C {lab_pin.sym} 40 1090 0 0 {name=l144 lab=ENB}
C {lab_pin.sym} 80 1120 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 80 1090 0 1 {name=l146 lab=VSS}
T {clamp} 100 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1090 0 0 {name=MK3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1060 0 1 {name=l147 lab=VNC}
C {lab_pin.sym} 400 1090 0 0 {name=l148 lab=ENB}
C {lab_pin.sym} 440 1120 0 1 {name=l149 lab=VSS}
C {lab_pin.sym} 440 1090 0 1 {name=l150 lab=VSS}
T {clamp} 460 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1090 0 0 {name=MK4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1060 0 1 {name=l151 lab=VNC2}
C {lab_pin.sym} 760 1090 0 0 {name=l152 lab=ENB}
C {lab_pin.sym} 800 1120 0 1 {name=l153 lab=VSS}
C {lab_pin.sym} 800 1090 0 1 {name=l154 lab=VSS}
T {clamp} 820 1030 0 0 0.2 0.2 {}
C {ipin.sym} -400 -210 0 0 {name=p9 lab=PULLUP_GATE}
T {power-down pull-ups} -100 1220 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1320 0 0 {name=MUP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l155 lab=VDDA}
C {lab_pin.sym} -20 1320 0 0 {name=l156 lab=PULLUP_GATE}
C {lab_pin.sym} 20 1350 0 1 {name=l157 lab=VP}
C {lab_pin.sym} 20 1320 0 1 {name=l158 lab=VDDA}
T {VP to VDDA in a few us} 40 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 1320 0 0 {name=MUP2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 350 1290 0 1 {name=l159 lab=VDDA}
C {lab_pin.sym} 310 1320 0 0 {name=l160 lab=PULLUP_GATE}
C {lab_pin.sym} 350 1350 0 1 {name=l161 lab=VPC}
C {lab_pin.sym} 350 1320 0 1 {name=l162 lab=VDDA}
T {VPC to VDDA in a few us} 370 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 1320 0 0 {name=MUP3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1290 0 1 {name=l163 lab=VDDA}
C {lab_pin.sym} 640 1320 0 0 {name=l164 lab=PULLUP_GATE}
C {lab_pin.sym} 680 1350 0 1 {name=l165 lab=PG}
C {lab_pin.sym} 680 1320 0 1 {name=l166 lab=VDDA}
T {PG to VDDA in a few us} 700 1260 0 0 0.2 0.2 {}
