v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* pd_switch.sch    VDDS header, READY clamp and power-on clear
* ============================================================================} -400 -400 0 0 0.25 0.25 {font=monospace}
C {iopin.sym} -400 -290 0 0 {name=p1 lab=VDDD}
C {iopin.sym} -280 -290 0 0 {name=p2 lab=VDDS}
C {iopin.sym} -160 -290 0 0 {name=p3 lab=VSS}
C {ipin.sym} -40 -290 0 0 {name=p4 lab=PD}
C {iopin.sym} -400 -250 0 0 {name=p5 lab=READY}
C {opin.sym} -280 -250 0 0 {name=p6 lab=POR_N}
C {iopin.sym} -160 -250 0 0 {name=p7 lab=BIAS_OKB}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -110 0 0 {name=MHDR l=0.4u w=100u ng=10 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -140 0 1 {name=l1 lab=VDDD}
C {lab_pin.sym} -320 -110 0 0 {name=l2 lab=PD}
C {lab_pin.sym} -280 -80 0 1 {name=l3 lab=VDDS}
C {lab_pin.sym} -280 -110 0 1 {name=l4 lab=VDDD}
T {header, 100 uA load} -260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 60 -110 0 0 {name=CDEC model=cap_cmim w=36e-6 l=36e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 60 -140 0 1 {name=l5 lab=VDDS}
C {lab_pin.sym} 60 -80 0 1 {name=l6 lab=VSS}
T {VDDS decoupling 2 pF} 100 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -110 0 0 {name=MRDY l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -140 0 1 {name=l7 lab=READY}
C {lab_pin.sym} 400 -110 0 0 {name=l8 lab=PD}
C {lab_pin.sym} 440 -80 0 1 {name=l9 lab=VSS}
C {lab_pin.sym} 440 -110 0 1 {name=l10 lab=VSS}
T {READY clamp} 460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -110 0 0 {name=MDP1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -140 0 1 {name=l11 lab=VDDD}
C {lab_pin.sym} 760 -110 0 0 {name=l12 lab=VSS}
C {lab_pin.sym} 800 -80 0 1 {name=l13 lab=Q1}
C {lab_pin.sym} 800 -110 0 1 {name=l14 lab=VDDD}
T {detector load} 820 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 90 0 0 {name=MDP2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 60 0 1 {name=l15 lab=Q1}
C {lab_pin.sym} -320 90 0 0 {name=l16 lab=VSS}
C {lab_pin.sym} -280 120 0 1 {name=l17 lab=Q}
C {lab_pin.sym} -280 90 0 1 {name=l18 lab=VDDD}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 90 0 0 {name=MDN l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 1 {name=l19 lab=Q}
C {lab_pin.sym} 40 90 0 0 {name=l20 lab=VDDS}
C {lab_pin.sym} 80 120 0 1 {name=l21 lab=G1}
C {lab_pin.sym} 80 90 0 1 {name=l22 lab=VSS}
T {VDDS detector} 100 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 90 0 0 {name=MDG l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 60 0 1 {name=l23 lab=G1}
C {lab_pin.sym} 400 90 0 0 {name=l24 lab=PDN}
C {lab_pin.sym} 440 120 0 1 {name=l25 lab=VSS}
C {lab_pin.sym} 440 90 0 1 {name=l26 lab=VSS}
T {open in power-down} 460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 90 0 0 {name=MGP l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 60 0 1 {name=l27 lab=VDDD}
C {lab_pin.sym} 760 90 0 0 {name=l28 lab=PD}
C {lab_pin.sym} 800 120 0 1 {name=l29 lab=PDN}
C {lab_pin.sym} 800 90 0 1 {name=l30 lab=VDDD}
T {PD inverter} 820 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 290 0 0 {name=MGN l=0.5u w=0.5u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 260 0 1 {name=l31 lab=PDN}
C {lab_pin.sym} -320 290 0 0 {name=l32 lab=PD}
C {lab_pin.sym} -280 320 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} -280 290 0 1 {name=l34 lab=VSS}
T {PD inverter} -260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 290 0 0 {name=MIP l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 260 0 1 {name=l35 lab=VDDS}
C {lab_pin.sym} 40 290 0 0 {name=l36 lab=Q}
C {lab_pin.sym} 80 320 0 1 {name=l37 lab=POR_N}
C {lab_pin.sym} 80 290 0 1 {name=l38 lab=VDDS}
T {POR_N inverter} 100 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 290 0 0 {name=MIN l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 260 0 1 {name=l39 lab=POR_N}
C {lab_pin.sym} 400 290 0 0 {name=l40 lab=Q}
C {lab_pin.sym} 440 320 0 1 {name=l41 lab=VSS}
C {lab_pin.sym} 440 290 0 1 {name=l42 lab=VSS}
T {POR_N inverter} 460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 290 0 0 {name=MOK1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 260 0 1 {name=l43 lab=VDDS}
C {lab_pin.sym} 760 290 0 0 {name=l44 lab=VSS}
C {lab_pin.sym} 800 320 0 1 {name=l45 lab=K1}
C {lab_pin.sym} 800 290 0 1 {name=l46 lab=VDDS}
T {BIAS_OKB pull-up} 820 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 490 0 0 {name=MOK2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 460 0 1 {name=l47 lab=K1}
C {lab_pin.sym} -320 490 0 0 {name=l48 lab=VSS}
C {lab_pin.sym} -280 520 0 1 {name=l49 lab=BIAS_OKB}
C {lab_pin.sym} -280 490 0 1 {name=l50 lab=VDDS}
T {under 0.5 uA at ff} -260 430 0 0 0.2 0.2 {}
