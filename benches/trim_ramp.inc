* ============================================================================
* trim_ramp.inc    trim word sources of the DC benches
* ============================================================================
* trim word, two's complement, each bit a level from 0 to 1: it ramps with
* vtramp from 0 to the value of its vte source (benches/trim_word.ngs)
Vtramp  tramp 0 0
Vte0    te0 0 0
Vte1    te1 0 0
Vte2    te2 0 0
Vte3    te3 0 0
Vte4    te4 0 0
Vte5    te5 0 0
Bt0     t0 0 V = V(te0) * V(tramp)
Bt1     t1 0 V = V(te1) * V(tramp)
Bt2     t2 0 V = V(te2) * V(tramp)
Bt3     t3 0 V = V(te3) * V(tramp)
Bt4     t4 0 V = V(te4) * V(tramp)
Bt5     t5 0 V = V(te5) * V(tramp)
