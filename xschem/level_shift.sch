v {xschem version=3.4.8RC file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {* ============================================================================
* level_shift.sch    VDDS to VDDA enable shifter, no latch
* ============================================================================} -400 -400 0 0 0.25 0.25 {font=monospace}
C {iopin.sym} -400 -290 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -280 -290 0 0 {name=p2 lab=VDDS}
C {iopin.sym} -160 -290 0 0 {name=p3 lab=VSS}
C {ipin.sym} -40 -290 0 0 {name=p4 lab=IN}
C {opin.sym} -400 -250 0 0 {name=p5 lab=EN}
C {opin.sym} -280 -250 0 0 {name=p6 lab=ENB}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -110 0 0 {name=MRAIL l=1u w=10u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 -140 0 1 {name=l1 lab=VDDA}
C {lab_pin.sym} -320 -110 0 0 {name=l2 lab=VDDL}
C {lab_pin.sym} -280 -80 0 1 {name=l3 lab=VDDL}
C {lab_pin.sym} -280 -110 0 1 {name=l4 lab=VDDA}
T {VDDL one diode down} -260 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -110 0 0 {name=MBL1 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 -140 0 1 {name=l5 lab=VDDL}
C {lab_pin.sym} 40 -110 0 0 {name=l6 lab=VDDL}
C {lab_pin.sym} 80 -80 0 1 {name=l7 lab=B1}
C {lab_pin.sym} 80 -110 0 1 {name=l8 lab=VSS}
T {bleed stack} 100 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 -110 0 0 {name=MBL2 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 -140 0 1 {name=l9 lab=B1}
C {lab_pin.sym} 400 -110 0 0 {name=l10 lab=B1}
C {lab_pin.sym} 440 -80 0 1 {name=l11 lab=B2}
C {lab_pin.sym} 440 -110 0 1 {name=l12 lab=VSS}
T {bleed stack} 460 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 780 -110 0 0 {name=MBL3 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 800 -140 0 1 {name=l13 lab=B2}
C {lab_pin.sym} 760 -110 0 0 {name=l14 lab=B2}
C {lab_pin.sym} 800 -80 0 1 {name=l15 lab=B3}
C {lab_pin.sym} 800 -110 0 1 {name=l16 lab=VSS}
T {bleed stack} 820 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 90 0 0 {name=MBL4 l=10u w=0.3u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 60 0 1 {name=l17 lab=B3}
C {lab_pin.sym} -320 90 0 0 {name=l18 lab=B3}
C {lab_pin.sym} -280 120 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} -280 90 0 1 {name=l20 lab=VSS}
T {bleed stack} -260 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 90 0 0 {name=MPU1A l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 60 0 1 {name=l21 lab=VDDL}
C {lab_pin.sym} 40 90 0 0 {name=l22 lab=VSS}
C {lab_pin.sym} 80 120 0 1 {name=l23 lab=HALF1}
C {lab_pin.sym} 80 90 0 1 {name=l24 lab=VDDL}
T {weak pull-up} 100 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 90 0 0 {name=MPU2A l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 60 0 1 {name=l25 lab=U1}
C {lab_pin.sym} 400 90 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 440 120 0 1 {name=l27 lab=HALF2}
C {lab_pin.sym} 440 90 0 1 {name=l28 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 90 0 0 {name=MPU3A l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 60 0 1 {name=l29 lab=U2}
C {lab_pin.sym} 760 90 0 0 {name=l30 lab=VSS}
C {lab_pin.sym} 800 120 0 1 {name=l31 lab=HALF3}
C {lab_pin.sym} 800 90 0 1 {name=l32 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 290 0 0 {name=MPU4A l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 260 0 1 {name=l33 lab=U3}
C {lab_pin.sym} -320 290 0 0 {name=l34 lab=VSS}
C {lab_pin.sym} -280 320 0 1 {name=l35 lab=HALF4}
C {lab_pin.sym} -280 290 0 1 {name=l36 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 290 0 0 {name=MPU5A l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 260 0 1 {name=l37 lab=U4}
C {lab_pin.sym} 40 290 0 0 {name=l38 lab=VSS}
C {lab_pin.sym} 80 320 0 1 {name=l39 lab=HALF5}
C {lab_pin.sym} 80 290 0 1 {name=l40 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 290 0 0 {name=MPU6A l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 440 260 0 1 {name=l41 lab=U5}
C {lab_pin.sym} 400 290 0 0 {name=l42 lab=VSS}
C {lab_pin.sym} 440 320 0 1 {name=l43 lab=HALF6}
C {lab_pin.sym} 440 290 0 1 {name=l44 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 290 0 0 {name=MPU7A l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 260 0 1 {name=l45 lab=U6}
C {lab_pin.sym} 760 290 0 0 {name=l46 lab=VSS}
C {lab_pin.sym} 800 320 0 1 {name=l47 lab=HALF7}
C {lab_pin.sym} 800 290 0 1 {name=l48 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 490 0 0 {name=MPU8A l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} -280 460 0 1 {name=l49 lab=U7}
C {lab_pin.sym} -320 490 0 0 {name=l50 lab=VSS}
C {lab_pin.sym} -280 520 0 1 {name=l51 lab=HALF8}
C {lab_pin.sym} -280 490 0 1 {name=l52 lab=VDDL}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 490 0 0 {name=MIN l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 80 460 0 1 {name=l53 lab=X}
C {lab_pin.sym} 40 490 0 0 {name=l54 lab=IN}
C {lab_pin.sym} 80 520 0 1 {name=l55 lab=N1}
C {lab_pin.sym} 80 490 0 1 {name=l56 lab=VSS}
T {beats pull-up at 1.08 V} 100 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 490 0 0 {name=MSUP l=0.5u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 460 0 1 {name=l57 lab=N1}
C {lab_pin.sym} 400 490 0 0 {name=l58 lab=VDDS}
C {lab_pin.sym} 440 520 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 440 490 0 1 {name=l60 lab=VSS}
T {off without VDDS} 460 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 490 0 0 {name=MP1 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 800 460 0 1 {name=l61 lab=VDDL}
C {lab_pin.sym} 760 490 0 0 {name=l62 lab=X}
C {lab_pin.sym} 800 520 0 1 {name=l63 lab=EN}
C {lab_pin.sym} 800 490 0 1 {name=l64 lab=VDDL}
T {EN inverter} 820 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 690 0 0 {name=MN1 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} -280 660 0 1 {name=l65 lab=EN}
C {lab_pin.sym} -320 690 0 0 {name=l66 lab=X}
C {lab_pin.sym} -280 720 0 1 {name=l67 lab=VSS}
C {lab_pin.sym} -280 690 0 1 {name=l68 lab=VSS}
T {EN inverter} -260 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 690 0 0 {name=MP2 l=0.5u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 80 660 0 1 {name=l69 lab=VDDL}
C {lab_pin.sym} 40 690 0 0 {name=l70 lab=EN}
C {lab_pin.sym} 80 720 0 1 {name=l71 lab=ENB}
C {lab_pin.sym} 80 690 0 1 {name=l72 lab=VDDL}
T {ENB inverter} 100 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 420 690 0 0 {name=MN2 l=0.5u w=1u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 440 660 0 1 {name=l73 lab=ENB}
C {lab_pin.sym} 400 690 0 0 {name=l74 lab=EN}
C {lab_pin.sym} 440 720 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 440 690 0 1 {name=l76 lab=VSS}
T {ENB inverter} 460 630 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 690 0 0 {name=CHOLD model=cap_cmim w=7e-6 l=7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 660 0 1 {name=l77 lab=VDDL}
C {lab_pin.sym} 780 720 0 1 {name=l78 lab=X}
T {holds X at VDDL on a supply ramp, 73 fF} 820 630 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 90 0 0 {name=MPU1B l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 60 0 1 {name=l401 lab=HALF1}
C {lab_pin.sym} 1120 90 0 0 {name=l402 lab=VSS}
C {lab_pin.sym} 1160 120 0 1 {name=l403 lab=U1}
C {lab_pin.sym} 1160 90 0 1 {name=l404 lab=VDDL}
T {weak pull-up, 0.3/20 as two gates} 1080 140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 90 0 0 {name=MPU2B l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 60 0 1 {name=l405 lab=HALF2}
C {lab_pin.sym} 1480 90 0 0 {name=l406 lab=VSS}
C {lab_pin.sym} 1520 120 0 1 {name=l407 lab=U2}
C {lab_pin.sym} 1520 90 0 1 {name=l408 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 90 0 0 {name=MPU3B l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 60 0 1 {name=l409 lab=HALF3}
C {lab_pin.sym} 1840 90 0 0 {name=l410 lab=VSS}
C {lab_pin.sym} 1880 120 0 1 {name=l411 lab=U3}
C {lab_pin.sym} 1880 90 0 1 {name=l412 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 90 0 0 {name=MPU4B l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 60 0 1 {name=l413 lab=HALF4}
C {lab_pin.sym} 2200 90 0 0 {name=l414 lab=VSS}
C {lab_pin.sym} 2240 120 0 1 {name=l415 lab=U4}
C {lab_pin.sym} 2240 90 0 1 {name=l416 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1140 290 0 0 {name=MPU5B l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 260 0 1 {name=l417 lab=HALF5}
C {lab_pin.sym} 1120 290 0 0 {name=l418 lab=VSS}
C {lab_pin.sym} 1160 320 0 1 {name=l419 lab=U5}
C {lab_pin.sym} 1160 290 0 1 {name=l420 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 290 0 0 {name=MPU6B l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1520 260 0 1 {name=l421 lab=HALF6}
C {lab_pin.sym} 1480 290 0 0 {name=l422 lab=VSS}
C {lab_pin.sym} 1520 320 0 1 {name=l423 lab=U6}
C {lab_pin.sym} 1520 290 0 1 {name=l424 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 1860 290 0 0 {name=MPU7B l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 1880 260 0 1 {name=l425 lab=HALF7}
C {lab_pin.sym} 1840 290 0 0 {name=l426 lab=VSS}
C {lab_pin.sym} 1880 320 0 1 {name=l427 lab=U7}
C {lab_pin.sym} 1880 290 0 1 {name=l428 lab=VDDL}
C {sg13g2_pr/sg13_hv_pmos.sym} 2220 290 0 0 {name=MPU8B l=10u w=0.3u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 2240 260 0 1 {name=l429 lab=HALF8}
C {lab_pin.sym} 2200 290 0 0 {name=l430 lab=VSS}
C {lab_pin.sym} 2240 320 0 1 {name=l431 lab=X}
C {lab_pin.sym} 2240 290 0 1 {name=l432 lab=VDDL}
