v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
bias_gen.sch       beta-multiplier bias with flat and gm families
============================================================} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=EN}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=ENB}
C {opin.sym} -400 -280 0 0 {name=p5 lab=VP1}
C {opin.sym} -400 -250 0 0 {name=p6 lab=VP1C}
C {opin.sym} -400 -220 0 0 {name=p7 lab=VN2}
C {opin.sym} -400 -190 0 0 {name=p8 lab=VN2C}
C {opin.sym} -400 -160 0 0 {name=p9 lab=IBF1}
C {opin.sym} -400 -130 0 0 {name=p10 lab=IBF2}
C {opin.sym} -400 -100 0 0 {name=p11 lab=IBF3}
C {opin.sym} -400 -70 0 0 {name=p12 lab=IBF4}
C {opin.sym} -400 -40 0 0 {name=p13 lab=IBVI}
C {opin.sym} -400 -10 0 0 {name=p14 lab=BIAS_OKB}
T {beta-multiplier core} -100 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=MP1 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -340 0 0 {name=l2 lab=VPB}
C {lab_pin.sym} 20 -310 0 1 {name=l3 lab=VPB}
C {lab_pin.sym} 20 -340 0 1 {name=l4 lab=VDDA}
T {core diode} -60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 -340 0 0 {name=MP2 l=2u w=10u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 350 -370 0 1 {name=l5 lab=RS}
C {lab_pin.sym} 310 -340 0 0 {name=l6 lab=VPB}
C {lab_pin.sym} 350 -310 0 1 {name=l7 lab=VNB}
C {lab_pin.sym} 350 -340 0 1 {name=l8 lab=VDDA}
T {K = 4} 270 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 -340 0 0 {name=R1 w=2e-6 l=160e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 -370 0 0 {name=l9 lab=VDDA}
C {lab_pin.sym} 660 -310 0 0 {name=l10 lab=RS}
T {sets core gm} 600 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 -340 0 0 {name=MN1 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 -370 0 1 {name=l11 lab=VNB}
C {lab_pin.sym} 970 -340 0 0 {name=l12 lab=VNB}
C {lab_pin.sym} 1010 -310 0 1 {name=l13 lab=E1}
C {lab_pin.sym} 1010 -340 0 1 {name=l14 lab=VSS}
T {core mirror diode} 930 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 -340 0 0 {name=MN2 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 -370 0 1 {name=l15 lab=VPB}
C {lab_pin.sym} 1300 -340 0 0 {name=l16 lab=VNB}
C {lab_pin.sym} 1340 -310 0 1 {name=l17 lab=E2}
C {lab_pin.sym} 1340 -340 0 1 {name=l18 lab=VSS}
T {core mirror} 1260 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 -340 0 0 {name=ME1 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 -370 0 1 {name=l19 lab=E1}
C {lab_pin.sym} 1630 -340 0 0 {name=l20 lab=EN}
C {lab_pin.sym} 1670 -310 0 1 {name=l21 lab=VSS}
C {lab_pin.sym} 1670 -340 0 1 {name=l22 lab=VSS}
T {enable, low Vds} 1590 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=ME2 l=0.5u w=20u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l23 lab=E2}
C {lab_pin.sym} -20 -80 0 0 {name=l24 lab=EN}
C {lab_pin.sym} 20 -50 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 20 -80 0 1 {name=l26 lab=VSS}
T {enable, low Vds} -60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 -80 0 0 {name=MC1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -110 0 1 {name=l27 lab=VNB}
C {lab_pin.sym} 310 -80 0 0 {name=l28 lab=ENB}
C {lab_pin.sym} 350 -50 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 350 -80 0 1 {name=l30 lab=VSS}
T {off clamp} 270 -30 0 0 0.2 0.2 {}
T {start-up} -100 80 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 180 0 0 {name=MS1A l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 150 0 1 {name=l31 lab=SU}
C {lab_pin.sym} -20 180 0 0 {name=l32 lab=EN}
C {lab_pin.sym} 20 210 0 1 {name=l33 lab=PULLUP_HIGH}
C {lab_pin.sym} 20 180 0 1 {name=l34 lab=VSS}
T {weak pull-up, upper gate} -60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 180 0 0 {name=MS5A l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 150 0 1 {name=l35 lab=SD}
C {lab_pin.sym} 310 180 0 0 {name=l36 lab=EN}
C {lab_pin.sym} 350 210 0 1 {name=l37 lab=PULLUP_LOW}
C {lab_pin.sym} 350 180 0 1 {name=l38 lab=VSS}
T {weak pull-up, upper gate} 270 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 180 0 0 {name=MS2 l=1u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 150 0 1 {name=l39 lab=SD}
C {lab_pin.sym} 640 180 0 0 {name=l40 lab=VNB}
C {lab_pin.sym} 680 210 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 680 180 0 1 {name=l42 lab=VSS}
T {core running detect} 600 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 180 0 0 {name=MS3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 150 0 1 {name=l43 lab=SD}
C {lab_pin.sym} 970 180 0 0 {name=l44 lab=ENB}
C {lab_pin.sym} 1010 210 0 1 {name=l45 lab=VSS}
C {lab_pin.sym} 1010 180 0 1 {name=l46 lab=VSS}
T {off clamp} 930 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 180 0 0 {name=MS4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 150 0 1 {name=l47 lab=VPB}
C {lab_pin.sym} 1300 180 0 0 {name=l48 lab=SD}
C {lab_pin.sym} 1340 210 0 1 {name=l49 lab=VSS}
C {lab_pin.sym} 1340 180 0 1 {name=l50 lab=VSS}
T {kick core gate} 1260 230 0 0 0.2 0.2 {}
T {CTAT leg, Vgs over R2} -100 340 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 440 0 0 {name=MP3 l=2u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 410 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} -20 440 0 0 {name=l52 lab=VPB}
C {lab_pin.sym} 20 470 0 1 {name=l53 lab=Y}
C {lab_pin.sym} 20 440 0 1 {name=l54 lab=VDDA}
T {PTAT feed} -60 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 440 0 0 {name=MA l=2u w=40u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 410 0 1 {name=l55 lab=Y}
C {lab_pin.sym} 310 440 0 0 {name=l56 lab=X}
C {lab_pin.sym} 350 470 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} 350 440 0 1 {name=l58 lab=VSS}
T {CTAT Vgs, 10 um fingers} 270 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 440 0 0 {name=MB l=1u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 410 0 1 {name=l59 lab=VPF}
C {lab_pin.sym} 640 440 0 0 {name=l60 lab=Y}
C {lab_pin.sym} 680 470 0 1 {name=l61 lab=X}
C {lab_pin.sym} 680 440 0 1 {name=l62 lab=VSS}
T {follower into R2} 600 490 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 990 440 0 0 {name=R2 w=1e-6 l=768e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 990 410 0 0 {name=l63 lab=X}
C {lab_pin.sym} 990 470 0 0 {name=l64 lab=VSS}
T {Vgs to current} 930 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 440 0 0 {name=MC2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 410 0 1 {name=l65 lab=Y}
C {lab_pin.sym} 1300 440 0 0 {name=l66 lab=ENB}
C {lab_pin.sym} 1340 470 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} 1340 440 0 1 {name=l68 lab=VSS}
T {off clamp} 1260 490 0 0 0.2 0.2 {}
T {flat sum, PTAT plus CTAT} -100 600 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 700 0 0 {name=MN3 l=4u w=3.35u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l69 lab=VPF}
C {lab_pin.sym} -20 700 0 0 {name=l70 lab=VNB}
C {lab_pin.sym} 20 730 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 20 700 0 1 {name=l72 lab=VSS}
T {PTAT share} -60 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 700 0 0 {name=MPF l=4u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 350 670 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 310 700 0 0 {name=l74 lab=VPF}
C {lab_pin.sym} 350 730 0 1 {name=l75 lab=VPF}
C {lab_pin.sym} 350 700 0 1 {name=l76 lab=VDDA}
T {flat diode} 270 750 0 0 0.2 0.2 {}
T {Is2 master legs} -100 860 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 960 0 0 {name=MP4 l=4u w=4u ng=1 m=22 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} -20 960 0 0 {name=l78 lab=VPF}
C {lab_pin.sym} 20 990 0 1 {name=l79 lab=VN2}
C {lab_pin.sym} 20 960 0 1 {name=l80 lab=VDDA}
T {13.75 uA, one Is2 unit of current} -60 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 960 0 0 {name=MM1 l=3u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 930 0 1 {name=l81 lab=VN2}
C {lab_pin.sym} 310 960 0 0 {name=l82 lab=VN2C}
C {lab_pin.sym} 350 990 0 1 {name=l83 lab=M2}
C {lab_pin.sym} 350 960 0 1 {name=l84 lab=VSS}
T {sink_is2 cascode unit, 10 um fingers} 270 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 960 0 0 {name=MM2A l=9.5u w=112.5u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 930 0 1 {name=l85 lab=M2}
C {lab_pin.sym} 640 960 0 0 {name=l86 lab=VN2}
C {lab_pin.sym} 680 990 0 1 {name=l87 lab=MAIN_MID}
C {lab_pin.sym} 680 960 0 1 {name=l88 lab=VSS}
T {sink_is2 main unit, upper gate} 600 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 960 0 0 {name=MC3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 930 0 1 {name=l89 lab=VN2}
C {lab_pin.sym} 970 960 0 0 {name=l90 lab=ENB}
C {lab_pin.sym} 1010 990 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 1010 960 0 1 {name=l92 lab=VSS}
T {off clamp} 930 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 960 0 0 {name=MP5 l=4u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 930 0 1 {name=l93 lab=VDDA}
C {lab_pin.sym} 1300 960 0 0 {name=l94 lab=VPF}
C {lab_pin.sym} 1340 990 0 1 {name=l95 lab=VN2C}
C {lab_pin.sym} 1340 960 0 1 {name=l96 lab=VDDA}
T {5 uA} 1260 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 960 0 0 {name=MN4 l=3u w=1.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 930 0 1 {name=l97 lab=VN2C}
C {lab_pin.sym} 1630 960 0 0 {name=l98 lab=VN2C}
C {lab_pin.sym} 1670 990 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 1670 960 0 1 {name=l100 lab=VSS}
T {0.3 V on main} 1590 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1220 0 0 {name=MC4 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1190 0 1 {name=l101 lab=VN2C}
C {lab_pin.sym} -20 1220 0 0 {name=l102 lab=ENB}
C {lab_pin.sym} 20 1250 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 20 1220 0 1 {name=l104 lab=VSS}
T {off clamp} -60 1270 0 0 0.2 0.2 {}
T {Is1 master legs} -100 1380 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1480 0 0 {name=MP6 l=4u w=4u ng=1 m=4 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1450 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} -20 1480 0 0 {name=l106 lab=VPF}
C {lab_pin.sym} 20 1510 0 1 {name=l107 lab=VNF}
C {lab_pin.sym} 20 1480 0 1 {name=l108 lab=VDDA}
T {5 uA} -60 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 1480 0 0 {name=MN5 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 1450 0 1 {name=l109 lab=VNF}
C {lab_pin.sym} 310 1480 0 0 {name=l110 lab=VNF}
C {lab_pin.sym} 350 1510 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 350 1480 0 1 {name=l112 lab=VSS}
T {flat NMOS diode} 270 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1480 0 0 {name=MC5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1450 0 1 {name=l113 lab=VNF}
C {lab_pin.sym} 640 1480 0 0 {name=l114 lab=ENB}
C {lab_pin.sym} 680 1510 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 680 1480 0 1 {name=l116 lab=VSS}
T {off clamp} 600 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 1480 0 0 {name=MM3 l=7.2u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 1450 0 1 {name=l117 lab=VDDA}
C {lab_pin.sym} 970 1480 0 0 {name=l118 lab=VP1}
C {lab_pin.sym} 1010 1510 0 1 {name=l119 lab=P1}
C {lab_pin.sym} 1010 1480 0 1 {name=l120 lab=VDDA}
T {vds_source main unit} 930 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 1480 0 0 {name=MM4 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 1450 0 1 {name=l121 lab=P1}
C {lab_pin.sym} 1300 1480 0 0 {name=l122 lab=VP1C}
C {lab_pin.sym} 1340 1510 0 1 {name=l123 lab=VP1}
C {lab_pin.sym} 1340 1480 0 1 {name=l124 lab=VDDA}
T {vds_source cascode unit} 1260 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 1740 0 0 {name=MN6 l=10u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 1710 0 1 {name=l133 lab=VP1}
C {lab_pin.sym} 310 1740 0 0 {name=l134 lab=VNF}
C {lab_pin.sym} 350 1770 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 350 1740 0 1 {name=l136 lab=VSS}
T {one unit, 5 uA} 270 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 1740 0 0 {name=MN7 l=10u w=5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1710 0 1 {name=l137 lab=VP1C}
C {lab_pin.sym} 640 1740 0 0 {name=l138 lab=VNF}
C {lab_pin.sym} 680 1770 0 1 {name=l139 lab=VSS}
C {lab_pin.sym} 680 1740 0 1 {name=l140 lab=VSS}
T {2.5 uA} 600 1790 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 1740 0 0 {name=MP7 l=4u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 1710 0 1 {name=l141 lab=VDDA}
C {lab_pin.sym} 970 1740 0 0 {name=l142 lab=VP1C}
C {lab_pin.sym} 1010 1770 0 1 {name=l143 lab=VP1C}
C {lab_pin.sym} 1010 1740 0 1 {name=l144 lab=VDDA}
T {0.6 V on main} 930 1790 0 0 0.2 0.2 {}
T {constant-gm outputs} -100 1900 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2000 0 0 {name=MF1 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1970 0 1 {name=l145 lab=IBF1}
C {lab_pin.sym} -20 2000 0 0 {name=l146 lab=VNB}
C {lab_pin.sym} 20 2030 0 1 {name=l147 lab=VSS}
C {lab_pin.sym} 20 2000 0 1 {name=l148 lab=VSS}
T {5 uA, follower} -60 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 2000 0 0 {name=MF2 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 1970 0 1 {name=l149 lab=IBF2}
C {lab_pin.sym} 310 2000 0 0 {name=l150 lab=VNB}
C {lab_pin.sym} 350 2030 0 1 {name=l151 lab=VSS}
C {lab_pin.sym} 350 2000 0 1 {name=l152 lab=VSS}
T {5 uA, follower} 270 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 2000 0 0 {name=MF3 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 1970 0 1 {name=l153 lab=IBF3}
C {lab_pin.sym} 640 2000 0 0 {name=l154 lab=VNB}
C {lab_pin.sym} 680 2030 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 680 2000 0 1 {name=l156 lab=VSS}
T {5 uA, follower} 600 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 2000 0 0 {name=MF4 l=4u w=10u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 1970 0 1 {name=l157 lab=IBF4}
C {lab_pin.sym} 970 2000 0 0 {name=l158 lab=VNB}
C {lab_pin.sym} 1010 2030 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 1010 2000 0 1 {name=l160 lab=VSS}
T {5 uA, follower} 930 2050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 2000 0 0 {name=MV1 l=4u w=10u ng=1 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 1970 0 1 {name=l161 lab=IBVI}
C {lab_pin.sym} 1300 2000 0 0 {name=l162 lab=VNB}
C {lab_pin.sym} 1340 2030 0 1 {name=l163 lab=VSS}
C {lab_pin.sym} 1340 2000 0 1 {name=l164 lab=VSS}
T {10 uA, vi_conv} 1260 2050 0 0 0.2 0.2 {}
T {bias ok detect} -100 2160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2260 0 0 {name=MP8 l=4u w=3.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2230 0 1 {name=l165 lab=VDDA}
C {lab_pin.sym} -20 2260 0 0 {name=l166 lab=VPF}
C {lab_pin.sym} 20 2290 0 1 {name=l167 lab=K1}
C {lab_pin.sym} 20 2260 0 1 {name=l168 lab=VDDA}
T {1.03 uA, 0.9 of the detector share} -60 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 2260 0 0 {name=MK1 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 2230 0 1 {name=l169 lab=K2}
C {lab_pin.sym} 310 2260 0 0 {name=l170 lab=EN}
C {lab_pin.sym} 350 2290 0 1 {name=l171 lab=K1}
C {lab_pin.sym} 350 2260 0 1 {name=l172 lab=VSS}
T {limits K2 swing} 270 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 2260 0 0 {name=MK2A l=9.5u w=9.375u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2230 0 1 {name=l173 lab=DETECT_DRAIN}
C {lab_pin.sym} 640 2260 0 0 {name=l174 lab=VN2}
C {lab_pin.sym} 680 2290 0 1 {name=l175 lab=DETECT_MID}
C {lab_pin.sym} 680 2260 0 1 {name=l176 lab=VSS}
T {one finger of an Is2 unit, upper gate} 600 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 2260 0 0 {name=MK3 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 2230 0 1 {name=l177 lab=K2}
C {lab_pin.sym} 970 2260 0 0 {name=l178 lab=ENB}
C {lab_pin.sym} 1010 2290 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1010 2260 0 1 {name=l180 lab=VSS}
T {off clamp} 930 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 2260 0 0 {name=MP9 l=4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 2230 0 1 {name=l181 lab=VDDA}
C {lab_pin.sym} 1300 2260 0 0 {name=l182 lab=VPF}
C {lab_pin.sym} 1340 2290 0 1 {name=l183 lab=K3}
C {lab_pin.sym} 1340 2260 0 1 {name=l184 lab=VDDA}
T {1.25 uA} 1260 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1650 2260 0 0 {name=MK4 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1670 2230 0 1 {name=l185 lab=K3}
C {lab_pin.sym} 1630 2260 0 0 {name=l186 lab=K2}
C {lab_pin.sym} 1670 2290 0 1 {name=l187 lab=VSS}
C {lab_pin.sym} 1670 2260 0 1 {name=l188 lab=VSS}
T {steal while low} 1590 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2520 0 0 {name=MK5 l=2u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 2490 0 1 {name=l189 lab=K3}
C {lab_pin.sym} -20 2520 0 0 {name=l190 lab=K3}
C {lab_pin.sym} 20 2550 0 1 {name=l191 lab=VSS}
C {lab_pin.sym} 20 2520 0 1 {name=l192 lab=VSS}
T {output mirror diode} -60 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 2520 0 0 {name=MK6 l=2u w=2u ng=1 m=4 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 2490 0 1 {name=l193 lab=PULL_LOW}
C {lab_pin.sym} 310 2520 0 0 {name=l194 lab=K3}
C {lab_pin.sym} 350 2550 0 1 {name=l195 lab=VSS}
C {lab_pin.sym} 350 2520 0 1 {name=l196 lab=VSS}
T {5 uA, foot of the open drain} 270 2570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 2520 0 0 {name=MK7 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 2490 0 1 {name=l197 lab=K3}
C {lab_pin.sym} 640 2520 0 0 {name=l198 lab=ENB}
C {lab_pin.sym} 680 2550 0 1 {name=l199 lab=VSS}
C {lab_pin.sym} 680 2520 0 1 {name=l200 lab=VSS}
T {off clamp} 600 2570 0 0 0.2 0.2 {}
T {VDDA headroom detect} -100 2680 0 0 0.3 0.3 {}
T {The sense leg carries (VDDA - Vsg) / 1.56 MOhm and trips where it meets the flat 1.1 uA:
VDDA of 2.3 to 2.5 V over corners, between the readout's own 2.0 V limit and 3.0 V.} -100 2700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 2800 0 0 {name=MH1 l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 2770 0 1 {name=l201 lab=VDDA}
C {lab_pin.sym} -20 2800 0 0 {name=l202 lab=SENSE}
C {lab_pin.sym} 20 2830 0 1 {name=l203 lab=SENSE}
C {lab_pin.sym} 20 2800 0 1 {name=l204 lab=VDDA}
T {sense diode, 6x6 for match} -60 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 330 2800 0 0 {name=RH1 w=0.5e-6 l=500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 330 2770 0 0 {name=l205 lab=SENSE}
C {lab_pin.sym} 330 2830 0 0 {name=l206 lab=SENSE1}
T {260 kOhm, 1 of 6} 270 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 2800 0 0 {name=RH2 w=0.5e-6 l=500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 2770 0 0 {name=l207 lab=SENSE1}
C {lab_pin.sym} 660 2830 0 0 {name=l208 lab=SENSE2}
T {260 kOhm, 2 of 6} 600 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 990 2800 0 0 {name=RH3 w=0.5e-6 l=500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 990 2770 0 0 {name=l209 lab=SENSE2}
C {lab_pin.sym} 990 2830 0 0 {name=l210 lab=SENSE3}
T {260 kOhm, 3 of 6} 930 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1320 2800 0 0 {name=RH4 w=0.5e-6 l=500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1320 2770 0 0 {name=l211 lab=SENSE3}
C {lab_pin.sym} 1320 2830 0 0 {name=l212 lab=SENSE4}
T {260 kOhm, 4 of 6} 1260 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 2800 0 0 {name=RH5 w=0.5e-6 l=500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 2770 0 0 {name=l213 lab=SENSE4}
C {lab_pin.sym} 1650 2830 0 0 {name=l214 lab=SENSE5}
T {260 kOhm, 5 of 6} 1590 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 3060 0 0 {name=RH6 w=0.5e-6 l=500e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 3030 0 0 {name=l215 lab=SENSE5}
C {lab_pin.sym} 0 3090 0 0 {name=l216 lab=SENSE_FOOT}
T {260 kOhm, 6 of 6} -60 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 3060 0 0 {name=MH2 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 3030 0 1 {name=l217 lab=SENSE_FOOT}
C {lab_pin.sym} 310 3060 0 0 {name=l218 lab=EN}
C {lab_pin.sym} 350 3090 0 1 {name=l219 lab=VSS}
C {lab_pin.sym} 350 3060 0 1 {name=l220 lab=VSS}
T {no sense current when off} 270 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 3060 0 0 {name=MH3 l=6u w=6u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 3030 0 1 {name=l221 lab=VDDA}
C {lab_pin.sym} 640 3060 0 0 {name=l222 lab=SENSE}
C {lab_pin.sym} 680 3090 0 1 {name=l223 lab=HEADROOM}
C {lab_pin.sym} 680 3060 0 1 {name=l224 lab=VDDA}
T {sense mirror} 600 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 3060 0 0 {name=MH4 l=10u w=2.2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 3030 0 1 {name=l225 lab=HEADROOM}
C {lab_pin.sym} 970 3060 0 0 {name=l226 lab=VNF}
C {lab_pin.sym} 1010 3090 0 1 {name=l227 lab=VSS}
C {lab_pin.sym} 1010 3060 0 1 {name=l228 lab=VSS}
T {1.1 uA flat, sets the trip} 930 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 3060 0 0 {name=MH5 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1340 3030 0 1 {name=l229 lab=HEADROOM}
C {lab_pin.sym} 1300 3060 0 0 {name=l230 lab=ENB}
C {lab_pin.sym} 1340 3090 0 1 {name=l231 lab=VSS}
C {lab_pin.sym} 1340 3060 0 1 {name=l232 lab=VSS}
T {off clamp} 1260 3110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 3320 0 0 {name=MH6 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 3290 0 1 {name=l233 lab=HEADROOM}
C {lab_pin.sym} -20 3320 0 0 {name=l234 lab=HEADROOM}
C {lab_pin.sym} 20 3350 0 1 {name=l235 lab=CLAMP}
C {lab_pin.sym} 20 3320 0 1 {name=l236 lab=VSS}
T {gate clamp, about 1.5 V} -60 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 3320 0 0 {name=MH7 l=1u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 3290 0 1 {name=l237 lab=CLAMP}
C {lab_pin.sym} 310 3320 0 0 {name=l238 lab=CLAMP}
C {lab_pin.sym} 350 3350 0 1 {name=l239 lab=VSS}
C {lab_pin.sym} 350 3320 0 1 {name=l240 lab=VSS}
T {gate clamp} 270 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 3320 0 0 {name=MH8 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3290 0 1 {name=l241 lab=BIAS_OKB}
C {lab_pin.sym} 640 3320 0 0 {name=l242 lab=HEADROOM}
C {lab_pin.sym} 680 3350 0 1 {name=l243 lab=PULL_MID}
C {lab_pin.sym} 680 3320 0 1 {name=l244 lab=VSS}
T {drain on the line, small for speed} 600 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 3320 0 0 {name=MH9 l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 3290 0 1 {name=l245 lab=PULL_MID}
C {lab_pin.sym} 970 3320 0 0 {name=l246 lab=EN}
C {lab_pin.sym} 1010 3350 0 1 {name=l247 lab=PULL_LOW}
C {lab_pin.sym} 1010 3320 0 1 {name=l248 lab=VSS}
T {opens once EN collapses} 930 3370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 960 0 0 {name=MP10 l=4u w=4u ng=1 m=11 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2000 930 0 1 {name=l301 lab=VDDA}
C {lab_pin.sym} 1960 960 0 0 {name=l302 lab=VPF}
C {lab_pin.sym} 2000 990 0 1 {name=l303 lab=BOOST}
C {lab_pin.sym} 2000 960 0 1 {name=l304 lab=VDDA}
T {start-up boost, 13.75 uA} 1920 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2310 960 0 0 {name=MNB l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2330 930 0 1 {name=l305 lab=BOOST}
C {lab_pin.sym} 2290 960 0 0 {name=l306 lab=K2}
C {lab_pin.sym} 2330 990 0 1 {name=l307 lab=VN2}
C {lab_pin.sym} 2330 960 0 1 {name=l308 lab=VSS}
T {off once bias ok trips} 2250 1010 0 0 0.2 0.2 {}
T {The boost doubles the charge current of the heavy VN2 line until K2 falls, at 90 % of a unit's current,
so the master leg carries one unit of current and start-up stays within 5 us.} 1920 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 180 0 0 {name=MS1B l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 150 0 1 {name=l401 lab=PULLUP_HIGH}
C {lab_pin.sym} 2620 180 0 0 {name=l402 lab=EN}
C {lab_pin.sym} 2660 210 0 1 {name=l403 lab=VDDA}
C {lab_pin.sym} 2660 180 0 1 {name=l404 lab=VSS}
T {weak pull-up, lower gate} 2580 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2970 180 0 0 {name=MS5B l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2990 150 0 1 {name=l405 lab=PULLUP_LOW}
C {lab_pin.sym} 2950 180 0 0 {name=l406 lab=EN}
C {lab_pin.sym} 2990 210 0 1 {name=l407 lab=SU}
C {lab_pin.sym} 2990 180 0 1 {name=l408 lab=VSS}
T {weak pull-up, lower gate} 2910 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 960 0 0 {name=MM2B l=9.5u w=112.5u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 930 0 1 {name=l409 lab=MAIN_MID}
C {lab_pin.sym} 2620 960 0 0 {name=l410 lab=VN2}
C {lab_pin.sym} 2660 990 0 1 {name=l411 lab=VSS}
C {lab_pin.sym} 2660 960 0 1 {name=l412 lab=VSS}
T {sink_is2 main unit, lower gate} 2580 1010 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2640 2260 0 0 {name=MK2B l=9.5u w=9.375u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2660 2230 0 1 {name=l413 lab=DETECT_MID}
C {lab_pin.sym} 2620 2260 0 0 {name=l414 lab=VN2}
C {lab_pin.sym} 2660 2290 0 1 {name=l415 lab=VSS}
C {lab_pin.sym} 2660 2260 0 1 {name=l416 lab=VSS}
T {one finger of an Is2 unit, lower gate} 2580 2310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2970 2260 0 0 {name=MK8 l=3u w=8.333u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 2990 2230 0 1 {name=l417 lab=K2}
C {lab_pin.sym} 2950 2260 0 0 {name=l418 lab=VN2C}
C {lab_pin.sym} 2990 2290 0 1 {name=l419 lab=DETECT_DRAIN}
C {lab_pin.sym} 2990 2260 0 1 {name=l420 lab=VSS}
T {a twelfth of the unit cascode} 2910 2310 0 0 0.2 0.2 {}
C {ipin.sym} -400 20 0 0 {name=p15 lab=PULLUP_GATE}
T {power-down pull-ups} -100 3470 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 3570 0 0 {name=MUP1 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 3540 0 1 {name=l421 lab=VDDA}
C {lab_pin.sym} -20 3570 0 0 {name=l422 lab=PULLUP_GATE}
C {lab_pin.sym} 20 3600 0 1 {name=l423 lab=VP1}
C {lab_pin.sym} 20 3570 0 1 {name=l424 lab=VDDA}
T {VP1 to VDDA in a few us} 40 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 3570 0 0 {name=MUP2 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 350 3540 0 1 {name=l425 lab=VDDA}
C {lab_pin.sym} 310 3570 0 0 {name=l426 lab=PULLUP_GATE}
C {lab_pin.sym} 350 3600 0 1 {name=l427 lab=VP1C}
C {lab_pin.sym} 350 3570 0 1 {name=l428 lab=VDDA}
T {VP1C to VDDA in a few us} 370 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 3570 0 0 {name=MUP3 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 3540 0 1 {name=l429 lab=VDDA}
C {lab_pin.sym} 640 3570 0 0 {name=l430 lab=PULLUP_GATE}
C {lab_pin.sym} 680 3600 0 1 {name=l431 lab=VPB}
C {lab_pin.sym} 680 3570 0 1 {name=l432 lab=VDDA}
T {VPB to VDDA in a few us} 700 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 3570 0 0 {name=MUP4 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 3540 0 1 {name=l433 lab=VDDA}
C {lab_pin.sym} 970 3570 0 0 {name=l434 lab=PULLUP_GATE}
C {lab_pin.sym} 1010 3600 0 1 {name=l435 lab=VPF}
C {lab_pin.sym} 1010 3570 0 1 {name=l436 lab=VDDA}
T {VPF to VDDA in a few us} 1030 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1320 3570 0 0 {name=MUP5 l=1u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1340 3540 0 1 {name=l437 lab=VDDA}
C {lab_pin.sym} 1300 3570 0 0 {name=l438 lab=PULLUP_GATE}
C {lab_pin.sym} 1340 3600 0 1 {name=l439 lab=SENSE}
C {lab_pin.sym} 1340 3570 0 1 {name=l440 lab=VDDA}
T {SENSE to VDDA in a few us} 1360 3510 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 3400 0 0 {name=MM1B l=3u w=100u ng=10 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 3370 0 1 {name=l9001 lab=VN2}
C {lab_pin.sym} 310 3400 0 0 {name=l9002 lab=VN2C}
C {lab_pin.sym} 350 3430 0 1 {name=l9003 lab=M2B}
C {lab_pin.sym} 350 3400 0 1 {name=l9004 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 3400 0 0 {name=MM2C l=9.5u w=112.5u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 3370 0 1 {name=l9005 lab=M2B}
C {lab_pin.sym} 640 3400 0 0 {name=l9006 lab=VN2}
C {lab_pin.sym} 680 3430 0 1 {name=l9007 lab=MAIN_MID2}
C {lab_pin.sym} 680 3400 0 1 {name=l9008 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 3400 0 0 {name=MM2D l=9.5u w=112.5u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 3370 0 1 {name=l9009 lab=MAIN_MID2}
C {lab_pin.sym} 970 3400 0 0 {name=l9010 lab=VN2}
C {lab_pin.sym} 1010 3430 0 1 {name=l9011 lab=VSS}
C {lab_pin.sym} 1010 3400 0 1 {name=l9012 lab=VSS}
T {second Is2 master unit: twice the master current on the same density, so the
VN2 line, loaded by the trim units' gates, settles twice as fast} 270 3460 0 0 0.2 0.2 {}
