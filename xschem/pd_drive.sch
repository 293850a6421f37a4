v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* pd_drive.sch    gate drive of the power-down pull-ups
* ============================================================================} -400 -400 0 0 0.25 0.25 {font=monospace}
C {iopin.sym} -400 -290 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -280 -290 0 0 {name=p2 lab=VSS}
C {ipin.sym} -160 -290 0 0 {name=p3 lab=EN}
C {ipin.sym} -40 -290 0 0 {name=p4 lab=ENB}
C {opin.sym} -400 -250 0 0 {name=p5 lab=PULLUP_GATE}
T {low rail, 2 nA at ff 3.6 V 85 C} -300 -190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -110 0 0 {name=MRAIL1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -140 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -320 -110 0 0 {name=l2 lab=RAIL_TOP}
C {lab_pin.sym} -280 -80 0 1 {name=l3 lab=RAIL_TOP}
C {lab_pin.sym} -280 -110 0 1 {name=l4 lab=VDDA}
T {diode, own well} -260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -110 0 0 {name=MRAIL2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 -140 0 1 {name=l5 lab=RAIL_TOP}
C {lab_pin.sym} 40 -110 0 0 {name=l6 lab=CASCODE}
C {lab_pin.sym} 80 -80 0 1 {name=l7 lab=CASCODE}
C {lab_pin.sym} 80 -110 0 1 {name=l8 lab=RAIL_TOP}
T {diode, own well} 100 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -110 0 0 {name=MDIODE1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -140 0 1 {name=l9 lab=CASCODE}
C {lab_pin.sym} 400 -110 0 0 {name=l10 lab=CASCODE}
C {lab_pin.sym} 440 -80 0 1 {name=l11 lab=UPPER}
C {lab_pin.sym} 440 -110 0 1 {name=l12 lab=VSS}
T {cascode gate tap} 460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -110 0 0 {name=MDIODE2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -140 0 1 {name=l13 lab=UPPER}
C {lab_pin.sym} 760 -110 0 0 {name=l14 lab=UPPER}
C {lab_pin.sym} 800 -80 0 1 {name=l15 lab=LOW}
C {lab_pin.sym} 800 -110 0 1 {name=l16 lab=VSS}
T {bleed diode} 820 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 -110 0 0 {name=MDIODE3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 -140 0 1 {name=l17 lab=LOW}
C {lab_pin.sym} 1120 -110 0 0 {name=l18 lab=LOW}
C {lab_pin.sym} 1160 -80 0 1 {name=l19 lab=FOOT}
C {lab_pin.sym} 1160 -110 0 1 {name=l20 lab=VSS}
T {two diodes to VSS} 1180 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -110 0 0 {name=MDIODE4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 -140 0 1 {name=l21 lab=FOOT}
C {lab_pin.sym} 1480 -110 0 0 {name=l22 lab=FOOT}
C {lab_pin.sym} 1520 -80 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 1520 -110 0 1 {name=l24 lab=VSS}
T {bottom diode} 1540 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1860 -110 0 0 {name=CUP model=cap_cmim w=12e-6 l=12e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1860 -140 0 1 {name=l25 lab=VDDA}
C {lab_pin.sym} 1860 -80 0 1 {name=l26 lab=LOW}
T {LOW at a third of VDDA on power-up} 1900 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2220 -110 0 0 {name=CDOWN model=cap_cmim w=17e-6 l=17e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2220 -140 0 1 {name=l27 lab=LOW}
C {lab_pin.sym} 2220 -80 0 1 {name=l28 lab=VSS}
T {twice CUP} 2260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 420 490 0 0 {name=CBOOT model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 420 460 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 420 520 0 1 {name=l30 lab=PULLUP_GATE}
T {1 pF, output high on power-up} 460 430 0 0 0.2 0.2 {}
T {latch and ratioed pull-down} -300 190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 290 0 0 {name=MLATCH1 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 260 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} -320 290 0 0 {name=l32 lab=SIDE}
C {lab_pin.sym} -280 320 0 1 {name=l33 lab=PULLUP_GATE}
C {lab_pin.sym} -280 290 0 1 {name=l34 lab=VDDA}
T {weak, ratioed} -260 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 290 0 0 {name=MLATCH2 l=2u w=0.5u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 260 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 40 290 0 0 {name=l36 lab=PULLUP_GATE}
C {lab_pin.sym} 80 320 0 1 {name=l37 lab=SIDE}
C {lab_pin.sym} 80 290 0 1 {name=l38 lab=VDDA}
T {weak, ratioed} 100 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 290 0 0 {name=MCLAMP1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 260 0 1 {name=l39 lab=PULLUP_GATE}
C {lab_pin.sym} 400 290 0 0 {name=l40 lab=LOW}
C {lab_pin.sym} 440 320 0 1 {name=l41 lab=CLAMP1}
C {lab_pin.sym} 440 290 0 1 {name=l42 lab=PULLUP_GATE}
T {stops a |Vtp| over LOW} 460 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 290 0 0 {name=MCLAMP2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 260 0 1 {name=l43 lab=SIDE}
C {lab_pin.sym} 760 290 0 0 {name=l44 lab=LOW}
C {lab_pin.sym} 800 320 0 1 {name=l45 lab=CLAMP2}
C {lab_pin.sym} 800 290 0 1 {name=l46 lab=SIDE}
T {stops a |Vtp| over LOW} 820 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1140 290 0 0 {name=MCASCODE1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1160 260 0 1 {name=l47 lab=CLAMP1}
C {lab_pin.sym} 1120 290 0 0 {name=l48 lab=CASCODE}
C {lab_pin.sym} 1160 320 0 1 {name=l49 lab=INPUT1}
C {lab_pin.sym} 1160 290 0 1 {name=l50 lab=VSS}
T {shields input drain} 1180 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 290 0 0 {name=MCASCODE2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1520 260 0 1 {name=l51 lab=CLAMP2}
C {lab_pin.sym} 1480 290 0 0 {name=l52 lab=CASCODE}
C {lab_pin.sym} 1520 320 0 1 {name=l53 lab=INPUT2}
C {lab_pin.sym} 1520 290 0 1 {name=l54 lab=VSS}
T {shields input drain} 1540 230 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 490 0 0 {name=MINPUT1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 460 0 1 {name=l55 lab=INPUT1}
C {lab_pin.sym} -320 490 0 0 {name=l56 lab=ENB}
C {lab_pin.sym} -280 520 0 1 {name=l57 lab=VSS}
C {lab_pin.sym} -280 490 0 1 {name=l58 lab=VSS}
T {off state, pull-ups on} -260 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 490 0 0 {name=MINPUT2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 460 0 1 {name=l59 lab=INPUT2}
C {lab_pin.sym} 40 490 0 0 {name=l60 lab=EN}
C {lab_pin.sym} 80 520 0 1 {name=l61 lab=VSS}
C {lab_pin.sym} 80 490 0 1 {name=l62 lab=VSS}
T {active, pull-ups off} 100 430 0 0 0.2 0.2 {}
T {The clamps hold each latch node a PMOS threshold over LOW, two diodes above VSS,} -300 590 0 0 0.2 0.2 {}
T {so no gate sees all of VDDA. The chain settles LOW in milliseconds, so CUP and CDOWN set it at power-up,}
T {and CBOOT lifts the output with VDDA, since nothing else charges it from zero.} -300 630 0 0 0.2 0.2 {} -300 610 0 0 0.2 0.2 {}
