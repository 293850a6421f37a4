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
T {Every gate is at most 10 um long and every finger at most 10 um wide, inside the kit's fitted range.
A 20 um device is two 10 um gates in series, at the same W/L and area.} 100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -110 0 0 {name=MB1A l=10u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -140 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -320 -110 0 0 {name=l2 lab=VP}
C {lab_pin.sym} -280 -80 0 1 {name=l3 lab=YB_INNER}
C {lab_pin.sym} -280 -110 0 1 {name=l4 lab=VDDA}
T {IB diode, tail density} -260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -110 0 0 {name=MB1B l=10u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -140 0 1 {name=l5 lab=YB_INNER}
C {lab_pin.sym} 40 -110 0 0 {name=l6 lab=VP}
C {lab_pin.sym} 80 -80 0 1 {name=l7 lab=YB}
C {lab_pin.sym} 80 -110 0 1 {name=l8 lab=VDDA}
T {diode stack, L 2x10u} 100 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -110 0 0 {name=MB1C l=2u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -140 0 1 {name=l9 lab=YB}
C {lab_pin.sym} 400 -110 0 0 {name=l10 lab=VPC}
C {lab_pin.sym} 440 -80 0 1 {name=l11 lab=VP}
C {lab_pin.sym} 440 -110 0 1 {name=l12 lab=YB}
T {cascode, own well} 460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 -110 0 0 {name=RB w=1e-6 l=77e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -140 0 1 {name=l13 lab=VP}
C {lab_pin.sym} 780 -80 0 1 {name=l14 lab=VPC}
T {20k, 0.2 V cascode step} 820 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -110 0 0 {name=MEN l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -140 0 1 {name=l15 lab=VPC}
C {lab_pin.sym} 1120 -110 0 0 {name=l16 lab=EN}
C {lab_pin.sym} 1160 -80 0 1 {name=l17 lab=IB}
C {lab_pin.sym} 1160 -110 0 1 {name=l18 lab=VSS}
T {enable switch} 1180 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -110 0 0 {name=MB2A l=10u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 -140 0 1 {name=l19 lab=VDDA}
C {lab_pin.sym} 1480 -110 0 0 {name=l20 lab=VP}
C {lab_pin.sym} 1520 -80 0 1 {name=l21 lab=YB2_INNER}
C {lab_pin.sym} 1520 -110 0 1 {name=l22 lab=VDDA}
T {5 uA to NMOS bias} 1540 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 90 0 0 {name=MB2B l=10u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 60 0 1 {name=l23 lab=YB2_INNER}
C {lab_pin.sym} -320 90 0 0 {name=l24 lab=VP}
C {lab_pin.sym} -280 120 0 1 {name=l25 lab=YB2}
C {lab_pin.sym} -280 90 0 1 {name=l26 lab=VDDA}
T {stack, L 2x10u} -260 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 90 0 0 {name=MB2C l=2u w=50u ng=5 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 1 {name=l27 lab=YB2}
C {lab_pin.sym} 40 90 0 0 {name=l28 lab=VPC}
C {lab_pin.sym} 80 120 0 1 {name=l29 lab=VNC2}
C {lab_pin.sym} 80 90 0 1 {name=l30 lab=YB2}
T {cascode} 100 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 90 0 0 {name=MNBD l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 60 0 1 {name=l31 lab=VNC2}
C {lab_pin.sym} 400 90 0 0 {name=l32 lab=VNC2}
C {lab_pin.sym} 440 120 0 1 {name=l33 lab=VNC}
C {lab_pin.sym} 440 90 0 1 {name=l34 lab=VSS}
T {upper cascode bias} 460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 90 0 0 {name=RN w=1e-6 l=192e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 60 0 1 {name=l35 lab=VNC}
C {lab_pin.sym} 780 120 0 1 {name=l36 lab=VNB}
T {50k, 0.25 V cascode step} 820 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 90 0 0 {name=MNBC l=2u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 60 0 1 {name=l37 lab=VNB}
C {lab_pin.sym} 1120 90 0 0 {name=l38 lab=VNC}
C {lab_pin.sym} 1160 120 0 1 {name=l39 lab=XB}
C {lab_pin.sym} 1160 90 0 1 {name=l40 lab=VSS}
T {cascode, mirror density} 1180 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 90 0 0 {name=MNBA l=10u w=25u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 60 0 1 {name=l41 lab=XB}
C {lab_pin.sym} 1480 90 0 0 {name=l42 lab=VNB}
C {lab_pin.sym} 1520 120 0 1 {name=l43 lab=ZB}
C {lab_pin.sym} 1520 90 0 1 {name=l44 lab=VSS}
T {stack top} 1540 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 290 0 0 {name=MNBB l=10u w=25u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 260 0 1 {name=l45 lab=ZB}
C {lab_pin.sym} -320 290 0 0 {name=l46 lab=VNB}
C {lab_pin.sym} -280 320 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} -280 290 0 1 {name=l48 lab=VSS}
T {stack bottom} -260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 290 0 0 {name=MT1A l=10u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 260 0 1 {name=l49 lab=VDDA}
C {lab_pin.sym} 40 290 0 0 {name=l50 lab=VP}
C {lab_pin.sym} 80 320 0 1 {name=l51 lab=T1_INNER}
C {lab_pin.sym} 80 290 0 1 {name=l52 lab=VDDA}
T {0.035 % at 0.35 V Vov} 100 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 290 0 0 {name=MT1B l=10u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 260 0 1 {name=l53 lab=T1_INNER}
C {lab_pin.sym} 400 290 0 0 {name=l54 lab=VP}
C {lab_pin.sym} 440 320 0 1 {name=l55 lab=T1}
C {lab_pin.sym} 440 290 0 1 {name=l56 lab=VDDA}
T {tail stack, L 2x10u} 460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 290 0 0 {name=MT1C l=2u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 260 0 1 {name=l57 lab=T1}
C {lab_pin.sym} 760 290 0 0 {name=l58 lab=VPC}
C {lab_pin.sym} 800 320 0 1 {name=l59 lab=S1}
C {lab_pin.sym} 800 290 0 1 {name=l60 lab=T1}
T {tail cascode} 820 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 290 0 0 {name=MT2A l=10u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 260 0 1 {name=l61 lab=VDDA}
C {lab_pin.sym} 1120 290 0 0 {name=l62 lab=VP}
C {lab_pin.sym} 1160 320 0 1 {name=l63 lab=T2_INNER}
C {lab_pin.sym} 1160 290 0 1 {name=l64 lab=VDDA}
T {0.035 % at 0.35 V Vov} 1180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 290 0 0 {name=MT2B l=10u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 260 0 1 {name=l65 lab=T2_INNER}
C {lab_pin.sym} 1480 290 0 0 {name=l66 lab=VP}
C {lab_pin.sym} 1520 320 0 1 {name=l67 lab=T2}
C {lab_pin.sym} 1520 290 0 1 {name=l68 lab=VDDA}
T {tail stack, L 2x10u} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 490 0 0 {name=MT2C l=2u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 460 0 1 {name=l69 lab=T2}
C {lab_pin.sym} -320 490 0 0 {name=l70 lab=VPC}
C {lab_pin.sym} -280 520 0 1 {name=l71 lab=S2}
C {lab_pin.sym} -280 490 0 1 {name=l72 lab=T2}
T {tail cascode} -260 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 490 0 0 {name=M1 l=2u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 460 0 1 {name=l73 lab=S1}
C {lab_pin.sym} 40 490 0 0 {name=l74 lab=INP}
C {lab_pin.sym} 80 520 0 1 {name=l75 lab=D1}
C {lab_pin.sym} 80 490 0 1 {name=l76 lab=S1}
T {gm/Id 16} 100 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 490 0 0 {name=M2 l=2u w=400u ng=40 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 460 0 1 {name=l77 lab=S2}
C {lab_pin.sym} 400 490 0 0 {name=l78 lab=INN}
C {lab_pin.sym} 440 520 0 1 {name=l79 lab=D2}
C {lab_pin.sym} 440 490 0 1 {name=l80 lab=S2}
T {gm/Id 16} 460 430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 490 0 0 {name=RDEG w=2e-6 l=259u model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 460 0 1 {name=l81 lab=S1}
C {lab_pin.sym} 780 520 0 1 {name=l82 lab=S2}
T {Rdeg 33.7k} 820 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 490 0 0 {name=MN1C l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 460 0 1 {name=l83 lab=D1}
C {lab_pin.sym} 1120 490 0 0 {name=l84 lab=VNC}
C {lab_pin.sym} 1160 520 0 1 {name=l85 lab=X1}
C {lab_pin.sym} 1160 490 0 1 {name=l86 lab=VSS}
T {wide-swing cascode} 1180 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 490 0 0 {name=MN1A1 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 460 0 1 {name=l87 lab=X1}
C {lab_pin.sym} 1480 490 0 0 {name=l88 lab=D1}
C {lab_pin.sym} 1520 520 0 1 {name=l89 lab=X1_INNER}
C {lab_pin.sym} 1520 490 0 1 {name=l90 lab=VSS}
T {stack, 0.05 % at L 40u} 1540 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 690 0 0 {name=MN1A2 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 660 0 1 {name=l91 lab=X1_INNER}
C {lab_pin.sym} -320 690 0 0 {name=l92 lab=D1}
C {lab_pin.sym} -280 720 0 1 {name=l93 lab=Z1}
C {lab_pin.sym} -280 690 0 1 {name=l94 lab=VSS}
T {stack} -260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 690 0 0 {name=MN1B1 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 660 0 1 {name=l95 lab=Z1}
C {lab_pin.sym} 40 690 0 0 {name=l96 lab=D1}
C {lab_pin.sym} 80 720 0 1 {name=l97 lab=Z1_INNER}
C {lab_pin.sym} 80 690 0 1 {name=l98 lab=VSS}
T {stack} 100 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 690 0 0 {name=MN1B2 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 660 0 1 {name=l99 lab=Z1_INNER}
C {lab_pin.sym} 400 690 0 0 {name=l100 lab=D1}
C {lab_pin.sym} 440 720 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 440 690 0 1 {name=l102 lab=VSS}
T {stack} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 690 0 0 {name=MN3D l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 660 0 1 {name=l103 lab=IOUT}
C {lab_pin.sym} 760 690 0 0 {name=l104 lab=VNC2}
C {lab_pin.sym} 800 720 0 1 {name=l105 lab=W3}
C {lab_pin.sym} 800 690 0 1 {name=l106 lab=VSS}
T {avalanche guard} 820 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 690 0 0 {name=MN3C l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 660 0 1 {name=l107 lab=W3}
C {lab_pin.sym} 1120 690 0 0 {name=l108 lab=VNC}
C {lab_pin.sym} 1160 720 0 1 {name=l109 lab=X3}
C {lab_pin.sym} 1160 690 0 1 {name=l110 lab=VSS}
T {output cascode} 1180 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 690 0 0 {name=MN3A1 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 660 0 1 {name=l111 lab=X3}
C {lab_pin.sym} 1480 690 0 0 {name=l112 lab=D1}
C {lab_pin.sym} 1520 720 0 1 {name=l113 lab=X3_INNER}
C {lab_pin.sym} 1520 690 0 1 {name=l114 lab=VSS}
T {stack, 0.05 % at L 40u} 1540 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 890 0 0 {name=MN3A2 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 860 0 1 {name=l115 lab=X3_INNER}
C {lab_pin.sym} -320 890 0 0 {name=l116 lab=D1}
C {lab_pin.sym} -280 920 0 1 {name=l117 lab=Z3}
C {lab_pin.sym} -280 890 0 1 {name=l118 lab=VSS}
T {stack} -260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 890 0 0 {name=MN3B1 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 860 0 1 {name=l119 lab=Z3}
C {lab_pin.sym} 40 890 0 0 {name=l120 lab=D1}
C {lab_pin.sym} 80 920 0 1 {name=l121 lab=Z3_INNER}
C {lab_pin.sym} 80 890 0 1 {name=l122 lab=VSS}
T {stack} 100 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 890 0 0 {name=MN3B2 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 860 0 1 {name=l123 lab=Z3_INNER}
C {lab_pin.sym} 400 890 0 0 {name=l124 lab=D1}
C {lab_pin.sym} 440 920 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 440 890 0 1 {name=l126 lab=VSS}
T {stack} 460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 890 0 0 {name=MN2C l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 860 0 1 {name=l127 lab=D2}
C {lab_pin.sym} 760 890 0 0 {name=l128 lab=VNC}
C {lab_pin.sym} 800 920 0 1 {name=l129 lab=X2}
C {lab_pin.sym} 800 890 0 1 {name=l130 lab=VSS}
T {wide-swing cascode} 820 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 890 0 0 {name=MN2A1 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 860 0 1 {name=l131 lab=X2}
C {lab_pin.sym} 1120 890 0 0 {name=l132 lab=D2}
C {lab_pin.sym} 1160 920 0 1 {name=l133 lab=X2_INNER}
C {lab_pin.sym} 1160 890 0 1 {name=l134 lab=VSS}
T {stack, 0.05 % at L 40u} 1180 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 890 0 0 {name=MN2A2 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 860 0 1 {name=l135 lab=X2_INNER}
C {lab_pin.sym} 1480 890 0 0 {name=l136 lab=D2}
C {lab_pin.sym} 1520 920 0 1 {name=l137 lab=Z2}
C {lab_pin.sym} 1520 890 0 1 {name=l138 lab=VSS}
T {stack} 1540 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1090 0 0 {name=MN2B1 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1060 0 1 {name=l139 lab=Z2}
C {lab_pin.sym} -320 1090 0 0 {name=l140 lab=D2}
C {lab_pin.sym} -280 1120 0 1 {name=l141 lab=Z2_INNER}
C {lab_pin.sym} -280 1090 0 1 {name=l142 lab=VSS}
T {stack} -260 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1090 0 0 {name=MN2B2 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1060 0 1 {name=l143 lab=Z2_INNER}
C {lab_pin.sym} 40 1090 0 0 {name=l144 lab=D2}
C {lab_pin.sym} 80 1120 0 1 {name=l145 lab=VSS}
C {lab_pin.sym} 80 1090 0 1 {name=l146 lab=VSS}
T {stack} 100 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1090 0 0 {name=MN4D l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1060 0 1 {name=l147 lab=PG}
C {lab_pin.sym} 400 1090 0 0 {name=l148 lab=VNC2}
C {lab_pin.sym} 440 1120 0 1 {name=l149 lab=W4}
C {lab_pin.sym} 440 1090 0 1 {name=l150 lab=VSS}
T {avalanche guard} 460 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1090 0 0 {name=MN4C l=2u w=80u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1060 0 1 {name=l151 lab=W4}
C {lab_pin.sym} 760 1090 0 0 {name=l152 lab=VNC}
C {lab_pin.sym} 800 1120 0 1 {name=l153 lab=X4}
C {lab_pin.sym} 800 1090 0 1 {name=l154 lab=VSS}
T {cascode} 820 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1090 0 0 {name=MN4A1 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1060 0 1 {name=l155 lab=X4}
C {lab_pin.sym} 1120 1090 0 0 {name=l156 lab=D2}
C {lab_pin.sym} 1160 1120 0 1 {name=l157 lab=X4_INNER}
C {lab_pin.sym} 1160 1090 0 1 {name=l158 lab=VSS}
T {stack, 0.05 % at L 40u} 1180 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1090 0 0 {name=MN4A2 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1060 0 1 {name=l159 lab=X4_INNER}
C {lab_pin.sym} 1480 1090 0 0 {name=l160 lab=D2}
C {lab_pin.sym} 1520 1120 0 1 {name=l161 lab=Z4}
C {lab_pin.sym} 1520 1090 0 1 {name=l162 lab=VSS}
T {stack} 1540 1030 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 1290 0 0 {name=MN4B1 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 1260 0 1 {name=l163 lab=Z4}
C {lab_pin.sym} -320 1290 0 0 {name=l164 lab=D2}
C {lab_pin.sym} -280 1320 0 1 {name=l165 lab=Z4_INNER}
C {lab_pin.sym} -280 1290 0 1 {name=l166 lab=VSS}
T {stack} -260 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 1290 0 0 {name=MN4B2 l=10u w=200u ng=20 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 1260 0 1 {name=l167 lab=Z4_INNER}
C {lab_pin.sym} 40 1290 0 0 {name=l168 lab=D2}
C {lab_pin.sym} 80 1320 0 1 {name=l169 lab=VSS}
C {lab_pin.sym} 80 1290 0 1 {name=l170 lab=VSS}
T {stack} 100 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 1290 0 0 {name=MP1A l=10u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 1260 0 1 {name=l171 lab=VDDA}
C {lab_pin.sym} 400 1290 0 0 {name=l172 lab=PG}
C {lab_pin.sym} 440 1320 0 1 {name=l173 lab=Y1_INNER}
C {lab_pin.sym} 440 1290 0 1 {name=l174 lab=VDDA}
T {0.035 % at 0.35 V Vov} 460 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 1290 0 0 {name=MP1B l=10u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 1260 0 1 {name=l175 lab=Y1_INNER}
C {lab_pin.sym} 760 1290 0 0 {name=l176 lab=PG}
C {lab_pin.sym} 800 1320 0 1 {name=l177 lab=Y1}
C {lab_pin.sym} 800 1290 0 1 {name=l178 lab=VDDA}
T {mirror stack, L 2x10u} 820 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 1290 0 0 {name=MP1C l=2u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 1260 0 1 {name=l179 lab=Y1}
C {lab_pin.sym} 1120 1290 0 0 {name=l180 lab=VPC}
C {lab_pin.sym} 1160 1320 0 1 {name=l181 lab=PG}
C {lab_pin.sym} 1160 1290 0 1 {name=l182 lab=Y1}
T {wide-swing cascode} 1180 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 1290 0 0 {name=MP2A l=10u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 1260 0 1 {name=l183 lab=VDDA}
C {lab_pin.sym} 1480 1290 0 0 {name=l184 lab=PG}
C {lab_pin.sym} 1520 1320 0 1 {name=l185 lab=Y2_INNER}
C {lab_pin.sym} 1520 1290 0 1 {name=l186 lab=VDDA}
T {0.035 % at 0.35 V Vov} 1540 1230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 1490 0 0 {name=MP2B l=10u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 1460 0 1 {name=l187 lab=Y2_INNER}
C {lab_pin.sym} -320 1490 0 0 {name=l188 lab=PG}
C {lab_pin.sym} -280 1520 0 1 {name=l189 lab=Y2}
C {lab_pin.sym} -280 1490 0 1 {name=l190 lab=VDDA}
T {mirror stack, L 2x10u} -260 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 1490 0 0 {name=MP2C l=2u w=200u ng=20 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 1460 0 1 {name=l191 lab=Y2}
C {lab_pin.sym} 40 1490 0 0 {name=l192 lab=VPC}
C {lab_pin.sym} 80 1520 0 1 {name=l193 lab=IOUT}
C {lab_pin.sym} 80 1490 0 1 {name=l194 lab=Y2}
T {output cascode} 100 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 1490 0 0 {name=MK1 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 1460 0 1 {name=l195 lab=D1}
C {lab_pin.sym} 400 1490 0 0 {name=l196 lab=ENB}
C {lab_pin.sym} 440 1520 0 1 {name=l197 lab=VSS}
C {lab_pin.sym} 440 1490 0 1 {name=l198 lab=VSS}
T {clamp} 460 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 1490 0 0 {name=MK2 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 1460 0 1 {name=l199 lab=D2}
C {lab_pin.sym} 760 1490 0 0 {name=l200 lab=ENB}
C {lab_pin.sym} 800 1520 0 1 {name=l201 lab=VSS}
C {lab_pin.sym} 800 1490 0 1 {name=l202 lab=VSS}
T {clamp} 820 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 1490 0 0 {name=MK3 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 1460 0 1 {name=l203 lab=VNC}
C {lab_pin.sym} 1120 1490 0 0 {name=l204 lab=ENB}
C {lab_pin.sym} 1160 1520 0 1 {name=l205 lab=VSS}
C {lab_pin.sym} 1160 1490 0 1 {name=l206 lab=VSS}
T {clamp} 1180 1430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 1490 0 0 {name=MK4 l=1u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 1460 0 1 {name=l207 lab=VNC2}
C {lab_pin.sym} 1480 1490 0 0 {name=l208 lab=ENB}
C {lab_pin.sym} 1520 1520 0 1 {name=l209 lab=VSS}
C {lab_pin.sym} 1520 1490 0 1 {name=l210 lab=VSS}
T {clamp} 1540 1430 0 0 0.2 0.2 {}
C {ipin.sym} -400 -210 0 0 {name=p9 lab=PULLUP_GATE}
T {power-down pull-ups} -100 1920 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2020 0 0 {name=MUP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1990 0 1 {name=l301 lab=VDDA}
C {lab_pin.sym} -20 2020 0 0 {name=l302 lab=PULLUP_GATE}
C {lab_pin.sym} 20 2050 0 1 {name=l303 lab=VP}
C {lab_pin.sym} 20 2020 0 1 {name=l304 lab=VDDA}
T {VP to VDDA in a few us} 40 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 2020 0 0 {name=MUP2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 350 1990 0 1 {name=l305 lab=VDDA}
C {lab_pin.sym} 310 2020 0 0 {name=l306 lab=PULLUP_GATE}
C {lab_pin.sym} 350 2050 0 1 {name=l307 lab=VPC}
C {lab_pin.sym} 350 2020 0 1 {name=l308 lab=VDDA}
T {VPC to VDDA in a few us} 370 1960 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 2020 0 0 {name=MUP3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 1990 0 1 {name=l309 lab=VDDA}
C {lab_pin.sym} 640 2020 0 0 {name=l310 lab=PULLUP_GATE}
C {lab_pin.sym} 680 2050 0 1 {name=l311 lab=PG}
C {lab_pin.sym} 680 2020 0 1 {name=l312 lab=VDDA}
T {PG to VDDA in a few us} 700 1960 0 0 0.2 0.2 {}
