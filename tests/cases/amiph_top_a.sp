* ============================================================================
* amiph_top_a.sp    amiph stand-in with a known wake-up and output
* ============================================================================
* READY crosses half of VDDD at 43.005 us, 38.005 us after the bench's PD
* release. IOUT is -3.73 uA at READY, -3.75 uA settled at pH 4.01, 0 at
* 7.00 and +3.75 uA at 10.01: 1.25 uA/pH and an error at READY of 20 nA over
* 50.040 uS, 0.39968 mV. Supplies draw 0.6 mA and 20 uA. The enable lines
* peak at 2.90, 2.80, 2.85 and 2.95 V, and a trim line (tub3) at 2.96 V. The follower
* enable crosses 1 V at 13.50035 us, 8.50035 us after the release, and IOUT
* enters the 1 mV band (50.04 nA) for good at 43.000992 us: 29.50064 us of
* settling.
.subckt amiph VDDA VDDD VSS NIT_D NIT_S OXI_D OXI_S IOUT CLK RST_N PD READY
+ CAL SIGN TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5
+ TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 TRIM_OUT5 CAL_FAIL
Vready  READY VSS PWL(0 0 43u 0 43.01u 1.2)
Iout    VSS IOUT PWL(0 0 43u 0 43.001u -3.73u 45u -3.73u 45.001u -3.75u 51u -3.75u 52u 0 71u 0 72u 3.75u)
Ia      VDDA VSS 0.6m
Id      VDDD VSS 20u
Vns     NIT_S VSS 0.79
Vos     OXI_S VSS 0.81
Rnd     NIT_D VSS 1meg
Rod     OXI_D VSS 1meg
Rclk    CLK   VSS 1meg
Rrst    RST_N VSS 1meg
Rpd     PD    VSS 1meg
Vben    ben   VSS PWL(0 0 10u 2.90)
Vbenb   benb  VSS PWL(0 0 10u 2.80)
Vfen    fen   VSS PWL(0 0 13.5u 0 13.501u 2.85)
Vfenb   fenb  VSS PWL(0 0 10u 2.95)
Rcal    CAL       VSS 1meg
Rsign   SIGN      VSS 1meg
Rtro0   TRIM_OUT0 VSS 1meg
Rtro1   TRIM_OUT1 VSS 1meg
Rtro2   TRIM_OUT2 VSS 1meg
Rtro3   TRIM_OUT3 VSS 1meg
Rtro4   TRIM_OUT4 VSS 1meg
Rtro5   TRIM_OUT5 VSS 1meg
Rcalf   CAL_FAIL  VSS 1meg
* a trim line peaks above the enable lines
Vtu0    tu0   VSS PWL(0 0 10u 2.00)
Vtub0   tub0  VSS PWL(0 0 10u 2.00)
Vtu1    tu1   VSS PWL(0 0 10u 2.00)
Vtub1   tub1  VSS PWL(0 0 10u 2.00)
Vtu2    tu2   VSS PWL(0 0 10u 2.00)
Vtub2   tub2  VSS PWL(0 0 10u 2.00)
Vtu3    tu3   VSS PWL(0 0 10u 2.00)
Vtub3   tub3  VSS PWL(0 0 10u 2.96)
Vtu4    tu4   VSS PWL(0 0 10u 2.00)
Vtub4   tub4  VSS PWL(0 0 10u 2.00)
Vtu5    tu5   VSS PWL(0 0 10u 2.00)
Vtub5   tub5  VSS PWL(0 0 10u 2.00)
.ends amiph
