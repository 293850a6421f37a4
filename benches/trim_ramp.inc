* ============================================================================
* trim_ramp.inc    trim word sources of the DC benches
* ============================================================================
* The word is one level, vtramp, the offset-binary code U = T + 32 from 0 to
* 63. Bit i of T is bit i of U + 32 (the sign bit crossed), as 0 or 1 at each
* code; between two codes every bit moves linearly from its level at the
* lower code to its level at the upper one, so that a dc sweep of vtramp
* walks the word through the codes in order (benches/trim_word.ngs). At
* U = 32, T = 0, where the benches find their operating points.
.func trim_bit(n, w) {floor(n/w) - 2*floor(n/(2*w))}
.func trim_level(x, w) {trim_bit(floor(x) + 32, w)*(1 - x + floor(x))
+                       + trim_bit(floor(x) + 33, w)*(x - floor(x))}
Vtramp  tramp 0 32
Bt0     t0 0 V = trim_level(V(tramp), 1)
Bt1     t1 0 V = trim_level(V(tramp), 2)
Bt2     t2 0 V = trim_level(V(tramp), 4)
Bt3     t3 0 V = trim_level(V(tramp), 8)
Bt4     t4 0 V = trim_level(V(tramp), 16)
Bt5     t5 0 V = trim_level(V(tramp), 32)
