.. ============================================================================
.. order.rst    supply order and VDDA faults of amiph
.. ============================================================================

=========================
amiph supply-fault runs
=========================

1 Cases
=======

The order bench (``benches/order.sp``) runs the whole macro through
supply faults in one 660 us transient, with the sensors at pH 4.01 and
CLK given only while READY is low, so that the clock is stopped in READY
as a chip controller may leave it. The cases are VDDD absent for 210 us
with VDDA up, VDDA absent from 200 to 300 us with the sequencer powered
and released, dips of VDDA to 2.0 V and to 1.5 V for 20 us each with
0.5 us edges, and a step from 3.6 to 3.0 V and back inside the range. The
run is ``make order`` (``signoff run runs/order.toml``) of this revision,
with the core extracted, the sequencer as its routed netlist and every
other block from its schematic, at ss_3v0_m20C and at ff process, VDDA
3.6 V and 85 C (ff_3v6_85C). Each corner took 94 minutes of one core. The
run ended in SIGNOFF FAIL on the two excursion rows, which are listed in
``signoff/pending``.

The slew bench (``benches/slew.sp``) takes the macro through one VDDA
fall at the slew that the datasheet allows: after READY, with the clock
stopped and the sensors at pH 4.01, VDDA falls from the corner's supply
to 2.0 V, below the headroom detector's trip. The run is ``make slew``
(``signoff run runs/slew.toml``) of this revision at the same two corners
and with the same cells.

2 Results
=========

The table gives every figure of the order run. IOUT figures are
input-referred, through the sensitivity measured in the same run at the
end of the schedule (46.31 uS at ss_3v0_m20C, 55.68 uS at ff_3v6_85C).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_3v0_m20C
     - ff_3v6_85C
   * - VDDA current with VDDD absent, nA
     - at most 200
     - 0.36
     - 59.65
   * - bias_en and fol_en with VDDD absent, mV
     - at most 100
     - 0.004, 0.007
     - 18.947, 19.326
   * - READY with VDDA absent, mV
     - at most 100
     - 0.34
     - 0.35
   * - wake-up after VDDA returns, us
     - at most 50
     - 31.5
     - 30.5
   * - error at that READY, mV
     - within 1
     - -0.009
     - 0.018
   * - READY during the 2.0 V dip, mV
     - at most 100
     - 0.023
     - 0.040
   * - VDDA fall to READY low, 2.0 V dip, us
     -
     - 0.399
     - 0.429
   * - IOUT excursion while READY is high, 2.0 V dip, mV
     - at most 1
     - 8.2
     - 3.5
   * - re-wake after the 2.0 V dip, us
     - at most 50
     - 30.0
     - 30.0
   * - error at that READY, mV
     - within 1
     - -0.008
     - 0.017
   * - READY during the 1.5 V dip, mV
     - at most 100
     - 0.023
     - 0.040
   * - VDDA fall to READY low, 1.5 V dip, us
     -
     - 0.308
     - 0.326
   * - IOUT excursion while READY is high, 1.5 V dip, mV
     - at most 1
     - 29.9
     - 3.3
   * - re-wake after the 1.5 V dip, us
     - at most 50
     - 30.0
     - 30.0
   * - error at that READY, mV
     - within 1
     - -0.009
     - 0.017
   * - lowest READY in the 3.6 to 3.0 V step, V
     - at least 0.5
     - 1.080
     - 1.320
   * - IOUT excursion in the step, mV
     -
     - 3.5
     - 3.2

With the clock stopped, every dip clears READY without a clock edge, READY
stays low through the dip, and the sequence runs again in full before
READY returns, with IOUT within 0.01 mV of its final value at ss_3v0_m20C
and 0.02 mV at ff_3v6_85C. The in-range step never clears READY. VDDD or
VDDA absent leaves the enables and READY low. With VDDD absent at
ff_3v6_85C the enables rest at 19 mV, against 0.01 to 0.03 mV before the
level shifter's rail device was made stronger
(``doc/notes/level_shift-vddl-low.md``), still far under the threshold of
the sg13_hv devices that they drive.

Against the previous run of the same bench, before bias_gen was brought
within its current budget and the shifter's rail device changed, and with
the synthesised in place of the routed sequencer, the excursions fell from
23.1 and 80.7 mV to 8.2 and 29.9 mV at ss_3v0_m20C and from 8.0 and
12.2 mV to 3.5 and 3.3 mV at ff_3v6_85C.

3 Excursion before READY falls
==============================

The excursion rows are missed. With 0.5 us edges VDDA falls at 2 V/us
(3.2 V/us from 3.6 V), and READY falls 0.31 to 0.43 us after the edge
starts, about 0.2 us after VDDA passes the trip of the headroom detector.
IOUT moves before that for two reasons. The fall itself couples into IOUT
(1.6 mV at the first step of the edge in the earlier run, with VDDA still
at 3.0 V, where bias_ok must not fall), and by the time READY is low VDDA
is near 2.2 V, where the channels lose their headroom. No detector that
keeps bias_ok at 3.0 V could hold the 1 mV at this slew, so the figure is
one of supply rejection.

The slew bench gives the slew at which the macro holds 1 mV while READY
is high. The fall at 0.05 V/us is the run of ``make slew``; the falls at
0.1 and 0.3 V/us are the same bench with its slew parameter changed, run
by ``signoff sim runs/slew.toml slew`` at each corner.

.. list-table::
   :header-rows: 1

   * - Slew (V/us)
     - Corner
     - Fall to READY low (us)
     - VDDA at READY low (V)
     - Excursion while READY is high (mV)
   * - 0.05
     - ss_3v0_m20C
     - 10.67
     - 2.47
     - 0.60
   * - 0.05
     - ff_3v6_85C
     - 25.39
     - 2.33
     - 0.71
   * - 0.1
     - ss_3v0_m20C
     - 5.51
     - 2.45
     - 0.96
   * - 0.1
     - ff_3v6_85C
     - 12.80
     - 2.32
     - 1.02
   * - 0.3
     - ss_3v0_m20C
     - 1.99
     - 2.40
     - 1.90
   * - 0.3
     - ff_3v6_85C
     - 4.35
     - 2.30
     - 2.35

IOUT holds 1 mV while READY is high at both corners for falls of at most
0.05 V/us, which the datasheet states: 0.60 mV at ss_3v0_m20C and 0.71
mV at ff_3v6_85C in the run of ``make slew`` on this revision (SIGNOFF
PASS, 31 minutes for both corners). At 0.1 V/us the fast hot corner
misses by 0.02 mV. The excursion grows with the slew from a floor of
about 0.3 to 0.4 mV, which is the DC shift of IOUT between the top of
the range and the trip (0.38 mV at ff_3v6_85C from 3.6 to 2.32 V and
0.27 mV at ss_3v0_m20C from 3.0 to 2.45 V). That shift comes from a
scratch deck that is not kept: the enabled readout of
``benches/model_readout.sp`` at pH 4.01, seeded and servoed as that deck
is, with a DC sweep of VDDA down from the corner's supply, on the cells
of the slew runs, run directly with ngspice. A first cut of the slew bench, whose fall began
14 us after the pH step, read 2.6 to 3.0 mV at ff_3v6_85C, more for
slower falls: IOUT had not settled from the step, and the bench now
waits 44 us. The detector's own delay and the fast-edge cases are
recorded in ``doc/notes/order-dip-excursion.md``.
