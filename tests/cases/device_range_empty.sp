* device_range_empty.sp    no MOS device at all
.subckt empty A B
XR1 A B rppd w=0.5u l=40u
.ends empty
