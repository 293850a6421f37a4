* ============================================================================
* channel.sp    source-and-drain follower channel
* ============================================================================
.subckt channel VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBA2 IBA1 D S OUT

* Is1 and Rset into the sensor source, Is2 out of it
Xis1    VDDA VP1 VP1C A S VSS                    vds_source
Xis2    S VN2 VN2C VSS                           sink_is2

* A2 copies node A to the drain, A1 buffers the source
Xa2     VDDA VSS EN ENB IBA2 A D D               follower_amp
Xa1     VDDA VSS EN ENB IBA1 S OUT OUT           follower_buf

* wire loads
Xwa     A    VSS cparasitic C=20f
Xwout   OUT  VSS cparasitic C=100f
.ends channel
