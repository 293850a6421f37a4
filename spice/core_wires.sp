* ============================================================================
* core_wires.sp    estimated wire loads of the schematic core
* ============================================================================
* Stands beside the schematic core only; the drawn core brings its own.
.subckt core_wires VSS VP1 VP1C VN2 VN2C NIT_D NIT_S OXI_D OXI_S VN VO
Xwp1    VP1   VSS cparasitic C=100f
Xwp1c   VP1C  VSS cparasitic C=100f
Xwn2    VN2   VSS cparasitic C=100f
Xwn2c   VN2C  VSS cparasitic C=100f
Xwnd    NIT_D VSS cparasitic C=100f
Xwns    NIT_S VSS cparasitic C=100f
Xwod    OXI_D VSS cparasitic C=100f
Xwos    OXI_S VSS cparasitic C=100f
Xwvn    VN    VSS cparasitic C=100f
Xwvo    VO    VSS cparasitic C=100f
.ends core_wires
