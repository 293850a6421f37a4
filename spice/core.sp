* ============================================================================
* core.sp    two matched channels, the drawn cell
* ============================================================================
.include channel.sp

.subckt core VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4
+ NIT_D NIT_FB NIT_S OXI_D OXI_FB OXI_S VN VN_FB VO VO_FB PULLUP_GATE
+ U0 U1 U2 U3 U4 U5 UB0 UB1 UB2 UB3 UB4 UB5

Xnit    VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBF1 IBF2 NIT_D NIT_FB NIT_S VN VN_FB
+       PULLUP_GATE U0 U1 U2 U3 U4 U5 VSS  channel
Xoxi    VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBF3 IBF4 OXI_D OXI_FB OXI_S VO VO_FB
+       PULLUP_GATE UB0 UB1 UB2 UB3 UB4 UB5 EN  channel
.ends core
