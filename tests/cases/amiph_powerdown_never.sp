* ============================================================================
* amiph_powerdown_never.sp    amiph stand-in that never raises READY
* ============================================================================
* READY never rises, so the bench never enters power-down and must
* print no window and no power-down current.
.subckt amiph VDDA VDDD VSS NIT_D NIT_S OXI_D OXI_S IOUT CLK RST_N PD READY
Vready  READY VSS 0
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
.ends amiph
