* ============================================================================
* trim_shift.sp    trim word into the VDDA domain
* ============================================================================
* The word T comes two's complement from the VDDS domain; the core takes the
* offset-binary code U = T + 32 and its complement, so the sign bit's
* outputs are crossed over.
.subckt trim_shift VDDA VDDS VSS T0 T1 T2 T3 T4 T5
+ U0 U1 U2 U3 U4 U5 UB0 UB1 UB2 UB3 UB4 UB5
Xlt0    VDDA VDDS VSS T0 U0  UB0                                 level_shift
Xlt1    VDDA VDDS VSS T1 U1  UB1                                 level_shift
Xlt2    VDDA VDDS VSS T2 U2  UB2                                 level_shift
Xlt3    VDDA VDDS VSS T3 U3  UB3                                 level_shift
Xlt4    VDDA VDDS VSS T4 U4  UB4                                 level_shift
Xlt5    VDDA VDDS VSS T5 UB5 U5                                  level_shift
.ends trim_shift
