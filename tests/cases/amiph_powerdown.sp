* ============================================================================
* amiph_powerdown.sp    amiph stand-in with known power-down currents
* ============================================================================
* READY rises at 40 us and falls with PD, which the bench raises 10 us
* later (about 50.0075 us). VDDA then draws 1000, 150, 120, 110 and
* 100 nA in the five 10 us windows after the entry, VDDD a steady 2 nA,
* so the windows read 1000.7 (the first starts at 50.0075 us and the
* current at 50.01 us), 152, 122, 112 and 102 nA, the last being
* pd_na. The enable lines peak at 3.10 V.
.subckt amiph VDDA VDDD VSS NIT_D NIT_S OXI_D OXI_S IOUT CLK RST_N PD READY
+ CAL SIGN TRIM_IN0 TRIM_IN1 TRIM_IN2 TRIM_IN3 TRIM_IN4 TRIM_IN5
+ TRIM_OUT0 TRIM_OUT1 TRIM_OUT2 TRIM_OUT3 TRIM_OUT4 TRIM_OUT5 CAL_FAIL
Bready  READY VSS V = 1.2 * min(max((time - 40u) / 10n, 0), 1) * (V(PD) < 0.6 ? 1 : 0)
Ia      VDDA VSS PWL(0 0 50.01u 0 50.02u 1000n 60u 1000n 60.001u 150n 70u 150n
+                70.001u 120n 80u 120n 80.001u 110n 90u 110n 90.001u 100n)
Id      VDDD VSS 2n
Vns     NIT_S VSS 0.79
Vos     OXI_S VSS 0.81
Rnd     NIT_D VSS 1meg
Rod     OXI_D VSS 1meg
Rclk    CLK   VSS 1meg
Rrst    RST_N VSS 1meg
Rpd     PD    VSS 1meg
Vben    ben   VSS PWL(0 0 10u 3.10)
Vbenb   benb  VSS PWL(0 0 10u 2.80)
Vfen    fen   VSS PWL(0 0 10u 2.85)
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
Vtu0    tu0   VSS PWL(0 0 10u 2.00)
Vtub0   tub0  VSS PWL(0 0 10u 2.00)
Vtu1    tu1   VSS PWL(0 0 10u 2.00)
Vtub1   tub1  VSS PWL(0 0 10u 2.00)
Vtu2    tu2   VSS PWL(0 0 10u 2.00)
Vtub2   tub2  VSS PWL(0 0 10u 2.00)
Vtu3    tu3   VSS PWL(0 0 10u 2.00)
Vtub3   tub3  VSS PWL(0 0 10u 2.00)
Vtu4    tu4   VSS PWL(0 0 10u 2.00)
Vtub4   tub4  VSS PWL(0 0 10u 2.00)
Vtu5    tu5   VSS PWL(0 0 10u 2.70)
Vtub5   tub5  VSS PWL(0 0 10u 2.00)
.ends amiph
