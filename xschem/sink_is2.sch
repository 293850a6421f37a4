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
T {main units, ABBA across channels} -100 -440 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -340 0 0 {name=M1 l=19u w=112.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -370 0 1 {name=l1 lab=X1}
C {lab_pin.sym} -20 -340 0 0 {name=l2 lab=VN2}
C {lab_pin.sym} 20 -310 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -340 0 1 {name=l4 lab=VSS}
T {unit 1 of 4, long for match, LU.b bounds L} -60 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 -340 0 0 {name=M2 l=19u w=112.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -370 0 1 {name=l5 lab=X2}
C {lab_pin.sym} 310 -340 0 0 {name=l6 lab=VN2}
C {lab_pin.sym} 350 -310 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 350 -340 0 1 {name=l8 lab=VSS}
T {unit 1 of 4, long for match, LU.b bounds L} 270 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -340 0 0 {name=M3 l=19u w=112.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -370 0 1 {name=l9 lab=X3}
C {lab_pin.sym} 640 -340 0 0 {name=l10 lab=VN2}
C {lab_pin.sym} 680 -310 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 680 -340 0 1 {name=l12 lab=VSS}
T {unit 1 of 4, long for match, LU.b bounds L} 600 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 -340 0 0 {name=M4 l=19u w=112.5u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 -370 0 1 {name=l13 lab=X4}
C {lab_pin.sym} 970 -340 0 0 {name=l14 lab=VN2}
C {lab_pin.sym} 1010 -310 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 1010 -340 0 1 {name=l16 lab=VSS}
T {unit 1 of 4, long for match, LU.b bounds L} 930 -290 0 0 0.2 0.2 {}
T {cascodes} -100 -180 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -80 0 0 {name=M5 l=3u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -110 0 1 {name=l17 lab=S}
C {lab_pin.sym} -20 -80 0 0 {name=l18 lab=VN2C}
C {lab_pin.sym} 20 -50 0 1 {name=l19 lab=X1}
C {lab_pin.sym} 20 -80 0 1 {name=l20 lab=VSS}
T {low Vdsat cascode} -60 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 330 -80 0 0 {name=M6 l=3u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 350 -110 0 1 {name=l21 lab=S}
C {lab_pin.sym} 310 -80 0 0 {name=l22 lab=VN2C}
C {lab_pin.sym} 350 -50 0 1 {name=l23 lab=X2}
C {lab_pin.sym} 350 -80 0 1 {name=l24 lab=VSS}
T {low Vdsat cascode} 270 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 660 -80 0 0 {name=M7 l=3u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -110 0 1 {name=l25 lab=S}
C {lab_pin.sym} 640 -80 0 0 {name=l26 lab=VN2C}
C {lab_pin.sym} 680 -50 0 1 {name=l27 lab=X3}
C {lab_pin.sym} 680 -80 0 1 {name=l28 lab=VSS}
T {low Vdsat cascode} 600 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 990 -80 0 0 {name=M8 l=3u w=100u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1010 -110 0 1 {name=l29 lab=S}
C {lab_pin.sym} 970 -80 0 0 {name=l30 lab=VN2C}
C {lab_pin.sym} 1010 -50 0 1 {name=l31 lab=X4}
C {lab_pin.sym} 1010 -80 0 1 {name=l32 lab=VSS}
T {low Vdsat cascode} 930 -30 0 0 0.2 0.2 {}
