v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
vds_source.sch     cascode PMOS source Is1 and Rset
============================================================} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDDA}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=VP1}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=VP1C}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=A}
C {iopin.sym} -400 -280 0 0 {name=p5 lab=S}
C {iopin.sym} -400 -250 0 0 {name=p6 lab=VSS}
T {main units} -100 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -340 0 0 {name=M1 l=7.2u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -20 -340 0 0 {name=l2 lab=VP1}
C {lab_pin.sym} 20 -310 0 1 {name=l3 lab=Y1}
C {lab_pin.sym} 20 -340 0 1 {name=l4 lab=VDDA}
T {unit 1 of 4, 0.4 V Vov} -60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 -340 0 0 {name=M2 l=7.2u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 350 -370 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 310 -340 0 0 {name=l6 lab=VP1}
C {lab_pin.sym} 350 -310 0 1 {name=l7 lab=Y2}
C {lab_pin.sym} 350 -340 0 1 {name=l8 lab=VDDA}
T {unit 1 of 4, 0.4 V Vov} 270 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -340 0 0 {name=M3 l=7.2u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -370 0 1 {name=l9 lab=VDDA}
C {lab_pin.sym} 640 -340 0 0 {name=l10 lab=VP1}
C {lab_pin.sym} 680 -310 0 1 {name=l11 lab=Y3}
C {lab_pin.sym} 680 -340 0 1 {name=l12 lab=VDDA}
T {unit 1 of 4, 0.4 V Vov} 600 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 -340 0 0 {name=M4 l=7.2u w=18u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 -370 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 970 -340 0 0 {name=l14 lab=VP1}
C {lab_pin.sym} 1010 -310 0 1 {name=l15 lab=Y4}
C {lab_pin.sym} 1010 -340 0 1 {name=l16 lab=VDDA}
T {unit 1 of 4, 0.4 V Vov} 930 -290 0 0 0.2 0.2 {}
T {cascodes} -100 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -80 0 0 {name=M5 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l17 lab=Y1}
C {lab_pin.sym} -20 -80 0 0 {name=l18 lab=VP1C}
C {lab_pin.sym} 20 -50 0 1 {name=l19 lab=A}
C {lab_pin.sym} 20 -80 0 1 {name=l20 lab=VDDA}
T {cascode, 0.6 V below VDDA} -60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 330 -80 0 0 {name=M6 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 350 -110 0 1 {name=l21 lab=Y2}
C {lab_pin.sym} 310 -80 0 0 {name=l22 lab=VP1C}
C {lab_pin.sym} 350 -50 0 1 {name=l23 lab=A}
C {lab_pin.sym} 350 -80 0 1 {name=l24 lab=VDDA}
T {cascode, 0.6 V below VDDA} 270 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -80 0 0 {name=M7 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -110 0 1 {name=l25 lab=Y3}
C {lab_pin.sym} 640 -80 0 0 {name=l26 lab=VP1C}
C {lab_pin.sym} 680 -50 0 1 {name=l27 lab=A}
C {lab_pin.sym} 680 -80 0 1 {name=l28 lab=VDDA}
T {cascode, 0.6 V below VDDA} 600 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 990 -80 0 0 {name=M8 l=2u w=20u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1010 -110 0 1 {name=l29 lab=Y4}
C {lab_pin.sym} 970 -80 0 0 {name=l30 lab=VP1C}
C {lab_pin.sym} 1010 -50 0 1 {name=l31 lab=A}
C {lab_pin.sym} 1010 -80 0 1 {name=l32 lab=VDDA}
T {cascode, 0.6 V below VDDA} 930 -30 0 0 0.2 0.2 {}
T {Rset, four series units} -100 80 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 180 0 0 {name=R1 w=4e-6 l=76.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 150 0 0 {name=l33 lab=A}
C {lab_pin.sym} 0 210 0 0 {name=l34 lab=R1}
T {5 kOhm, 0.1 % match} -60 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 330 180 0 0 {name=R2 w=4e-6 l=76.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 330 150 0 0 {name=l35 lab=R1}
C {lab_pin.sym} 330 210 0 0 {name=l36 lab=R2}
T {5 kOhm, 0.1 % match} 270 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 660 180 0 0 {name=R3 w=4e-6 l=76.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 660 150 0 0 {name=l37 lab=R2}
C {lab_pin.sym} 660 210 0 0 {name=l38 lab=R3}
T {5 kOhm, 0.1 % match} 600 230 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 990 180 0 0 {name=R4 w=4e-6 l=76.6e-6 model=rppd body=VSS spiceprefix=X b=0 m=1}
C {lab_pin.sym} 990 150 0 0 {name=l39 lab=R3}
C {lab_pin.sym} 990 210 0 0 {name=l40 lab=S}
T {5 kOhm, 0.1 % match} 930 230 0 0 0.2 0.2 {}
