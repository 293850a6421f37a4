v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {============================================================
sink_is2.sch       low-voltage cascode NMOS sink Is2
============================================================} -400 -560 0 0 0.3 0.3 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=S}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=VN2}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=VN2C}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VSS}
T {main units, ABBA across channels} -100 -520 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -420 0 0 {name=M1A l=9.5u w=112.5u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -450 0 1 {name=l101 lab=X1}
C {lab_pin.sym} -20 -420 0 0 {name=l102 lab=VN2}
C {lab_pin.sym} 20 -390 0 1 {name=l103 lab=INNER1}
C {lab_pin.sym} 20 -420 0 1 {name=l104 lab=VSS}
T {unit 1 of 4, long for match, upper gate} -60 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -300 0 0 {name=M1B l=9.5u w=112.5u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l105 lab=INNER1}
C {lab_pin.sym} -20 -300 0 0 {name=l106 lab=VN2}
C {lab_pin.sym} 20 -270 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 20 -300 0 1 {name=l108 lab=VSS}
T {lower gate, L 10 um at most} -60 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 -420 0 0 {name=M2A l=9.5u w=112.5u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -450 0 1 {name=l109 lab=X2}
C {lab_pin.sym} 310 -420 0 0 {name=l110 lab=VN2}
C {lab_pin.sym} 350 -390 0 1 {name=l111 lab=INNER2}
C {lab_pin.sym} 350 -420 0 1 {name=l112 lab=VSS}
T {unit 2 of 4, long for match, upper gate} 270 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 -300 0 0 {name=M2B l=9.5u w=112.5u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -330 0 1 {name=l113 lab=INNER2}
C {lab_pin.sym} 310 -300 0 0 {name=l114 lab=VN2}
C {lab_pin.sym} 350 -270 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 350 -300 0 1 {name=l116 lab=VSS}
T {lower gate, L 10 um at most} 270 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -420 0 0 {name=M3A l=9.5u w=112.5u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -450 0 1 {name=l117 lab=X3}
C {lab_pin.sym} 640 -420 0 0 {name=l118 lab=VN2}
C {lab_pin.sym} 680 -390 0 1 {name=l119 lab=INNER3}
C {lab_pin.sym} 680 -420 0 1 {name=l120 lab=VSS}
T {unit 3 of 4, long for match, upper gate} 600 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -300 0 0 {name=M3B l=9.5u w=112.5u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -330 0 1 {name=l121 lab=INNER3}
C {lab_pin.sym} 640 -300 0 0 {name=l122 lab=VN2}
C {lab_pin.sym} 680 -270 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 680 -300 0 1 {name=l124 lab=VSS}
T {lower gate, L 10 um at most} 600 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 -420 0 0 {name=M4A l=9.5u w=112.5u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 -450 0 1 {name=l125 lab=X4}
C {lab_pin.sym} 970 -420 0 0 {name=l126 lab=VN2}
C {lab_pin.sym} 1010 -390 0 1 {name=l127 lab=INNER4}
C {lab_pin.sym} 1010 -420 0 1 {name=l128 lab=VSS}
T {unit 4 of 4, long for match, upper gate} 930 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 -300 0 0 {name=M4B l=9.5u w=112.5u ng=12 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 -330 0 1 {name=l129 lab=INNER4}
C {lab_pin.sym} 970 -300 0 0 {name=l130 lab=VN2}
C {lab_pin.sym} 1010 -270 0 1 {name=l131 lab=VSS}
C {lab_pin.sym} 1010 -300 0 1 {name=l132 lab=VSS}
T {lower gate, L 10 um at most} 930 -250 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -340 0 0 {name=l2 lab=VN2}
T {cascodes} -100 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=M5 l=3u w=100u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l17 lab=S}
C {lab_pin.sym} -20 -80 0 0 {name=l18 lab=VN2C}
C {lab_pin.sym} 20 -50 0 1 {name=l19 lab=X1}
C {lab_pin.sym} 20 -80 0 1 {name=l20 lab=VSS}
T {low Vdsat cascode, 6.25 um fingers} -60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 -80 0 0 {name=M6 l=3u w=100u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -110 0 1 {name=l21 lab=S}
C {lab_pin.sym} 310 -80 0 0 {name=l22 lab=VN2C}
C {lab_pin.sym} 350 -50 0 1 {name=l23 lab=X2}
C {lab_pin.sym} 350 -80 0 1 {name=l24 lab=VSS}
T {low Vdsat cascode, 6.25 um fingers} 270 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -80 0 0 {name=M7 l=3u w=100u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -110 0 1 {name=l25 lab=S}
C {lab_pin.sym} 640 -80 0 0 {name=l26 lab=VN2C}
C {lab_pin.sym} 680 -50 0 1 {name=l27 lab=X3}
C {lab_pin.sym} 680 -80 0 1 {name=l28 lab=VSS}
T {low Vdsat cascode, 6.25 um fingers} 600 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 -80 0 0 {name=M8 l=3u w=100u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 -110 0 1 {name=l29 lab=S}
C {lab_pin.sym} 970 -80 0 0 {name=l30 lab=VN2C}
C {lab_pin.sym} 1010 -50 0 1 {name=l31 lab=X4}
C {lab_pin.sym} 1010 -80 0 1 {name=l32 lab=VSS}
T {low Vdsat cascode, 6.25 um fingers} 930 -30 0 0 0.2 0.2 {}
