* ============================================================================
* core.sp    two matched channels, the drawn cell
* ============================================================================
.include channel.sp

.subckt core VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4
+ NIT_D NIT_S OXI_D OXI_S VN VO

Xnit    VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBF1 IBF2 NIT_D NIT_S VN  channel
Xoxi    VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBF3 IBF4 OXI_D OXI_S VO  channel

* gate lines across both channels, sensor pins to the macro edge
Xwp1    VP1   VSS cparasitic C=100f
Xwp1c   VP1C  VSS cparasitic C=100f
Xwn2    VN2   VSS cparasitic C=100f
Xwn2c   VN2C  VSS cparasitic C=100f
Xwnd    NIT_D VSS cparasitic C=100f
Xwns    NIT_S VSS cparasitic C=100f
Xwod    OXI_D VSS cparasitic C=100f
Xwos    OXI_S VSS cparasitic C=100f
.ends core
