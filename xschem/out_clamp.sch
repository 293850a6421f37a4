v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* out_clamp.sch    power-down clamps of the calibration outputs
* ============================================================================} -400 -400 0 0 0.25 0.25 {font=monospace}
C {iopin.sym} -400 -290 0 0 {name=p1 lab=VSS}
C {ipin.sym} -280 -290 0 0 {name=p2 lab=PD}
C {iopin.sym} -400 -250 0 0 {name=p3 lab=Q0}
C {iopin.sym} -280 -250 0 0 {name=p4 lab=Q1}
C {iopin.sym} -160 -250 0 0 {name=p5 lab=Q2}
C {iopin.sym} -40 -250 0 0 {name=p6 lab=Q3}
C {iopin.sym} 80 -250 0 0 {name=p7 lab=Q4}
C {iopin.sym} 200 -250 0 0 {name=p8 lab=Q5}
C {iopin.sym} 320 -250 0 0 {name=p9 lab=Q6}
T {TRIM_OUT and CAL_FAIL held low while VDDS is off, as READY is} -400 -190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -400 -110 0 0 {name=MQ0 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -380 -140 0 1 {name=l1 lab=Q0}
C {lab_pin.sym} -420 -110 0 0 {name=l2 lab=PD}
C {lab_pin.sym} -380 -80 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} -380 -110 0 1 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -240 -110 0 0 {name=MQ1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -220 -140 0 1 {name=l5 lab=Q1}
C {lab_pin.sym} -260 -110 0 0 {name=l6 lab=PD}
C {lab_pin.sym} -220 -80 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} -220 -110 0 1 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} -80 -110 0 0 {name=MQ2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -60 -140 0 1 {name=l9 lab=Q2}
C {lab_pin.sym} -100 -110 0 0 {name=l10 lab=PD}
C {lab_pin.sym} -60 -80 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} -60 -110 0 1 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 80 -110 0 0 {name=MQ3 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 100 -140 0 1 {name=l13 lab=Q3}
C {lab_pin.sym} 60 -110 0 0 {name=l14 lab=PD}
C {lab_pin.sym} 100 -80 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 100 -110 0 1 {name=l16 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 240 -110 0 0 {name=MQ4 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 260 -140 0 1 {name=l17 lab=Q4}
C {lab_pin.sym} 220 -110 0 0 {name=l18 lab=PD}
C {lab_pin.sym} 260 -80 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 260 -110 0 1 {name=l20 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -110 0 0 {name=MQ5 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 420 -140 0 1 {name=l21 lab=Q5}
C {lab_pin.sym} 380 -110 0 0 {name=l22 lab=PD}
C {lab_pin.sym} 420 -80 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -110 0 1 {name=l24 lab=VSS}
C {sg13g2_pr/sg13_hv_nmos.sym} 560 -110 0 0 {name=MQ6 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 580 -140 0 1 {name=l25 lab=Q6}
C {lab_pin.sym} 540 -110 0 0 {name=l26 lab=PD}
C {lab_pin.sym} 580 -80 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 580 -110 0 1 {name=l28 lab=VSS}
