* ============================================================================
* channel.sp    source-and-drain follower channel
* ============================================================================
* FB and OUT_FB are the followers' inverting inputs, brought out so that the
* level above closes each loop at the pin it must hold (the sensor drain,
* the V-I converter input).
.subckt channel VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBA2 IBA1 D FB S OUT OUT_FB
+ PULLUP_GATE B0 B1 B2 B3 B4 B5 B6

* Is1 and Rset into the sensor source, Is2 out of it
Xis1    VDDA VP1 VP1C A S VSS                    vds_source
Xis2    S VN2 VN2C VSS                           sink_is2

* trim of both, one unit at 0.0625 %
Xtrim   VDDA VSS VN2 VN2C A S B0 B1 B2 B3 B4 B5 B6 PULLUP_GATE  trim_dac

* A2 copies node A to the drain, A1 buffers the source
Xa2     VDDA VSS EN ENB IBA2 A FB D PULLUP_GATE          follower_amp
Xa1     VDDA VSS EN ENB IBA1 S OUT_FB OUT PULLUP_GATE    follower_buf
.ends channel
