* ============================================================================
* amiph_sweep.sp    amiph stand-in with IOUT exactly 1.25 uA/pH
* ============================================================================
* IOUT follows 1.25 uA (pH - 7) on the sweep bench's buffer schedule, and
* returns 0.4 nA higher after the power-down cycle. READY rises at 45 us and
* again at 205 us, 45 us after the second PD release.
.subckt amiph VDDA VDDD VSS NIT_D NIT_S OXI_D OXI_S IOUT CLK RST_N PD READY
Vready  READY VSS PWL(0 0 45u 0 45.01u 1.2 150u 1.2 150.01u 0 205u 0 205.01u 1.2)
Iout    VSS IOUT PWL(0 -3.7375u 60u -3.7375u 61u -0.175u 85u -0.175u 86u 0 105u 0 106u 2.725u 125u 2.725u 126u 3.7625u 150u 3.7625u 151u 0 200u 0 201u 3.7629u)
Rnd     NIT_D VSS 1meg
Rns     NIT_S VSS 1meg
Rod     OXI_D VSS 1meg
Ros     OXI_S VSS 1meg
Rclk    CLK   VSS 1meg
Rrst    RST_N VSS 1meg
Rpd     PD    VSS 1meg
.ends amiph
