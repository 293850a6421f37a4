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
with the core extracted and every other block from its schematic, at
ss_3v0_m20C and at ff process, VDDA 3.6 V and 85 C (ff_3v6_85C). Each
corner took about 57 minutes of one core. The run ended in SIGNOFF FAIL
on the two excursion rows, which are listed in ``signoff/pending``.

That run predates the current-budget changes of bias_gen
(``doc/notes/bias_gen-current-budget.md``) and the level shifter's rail
device (``doc/notes/level_shift-vddl-low.md``), and was not repeated
after them, so its figures are those of the earlier bias generator and
level shifters.

2 Results
=========

The table gives every figure of the run. IOUT figures are input-referred,
through the sensitivity measured in the same run at the end of the
schedule.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_3v0_m20C
     - ff_3v6_85C
   * - VDDA current with VDDD absent, nA
     - at most 200
     - 0.30
     - 44.8
   * - bias_en and fol_en with VDDD absent, mV
     - at most 100
     - 0.002, 0.011
     - 0.009, 0.034
   * - READY with VDDA absent, mV
     - at most 100
     - 0.42
     - 0.57
   * - wake-up after VDDA returns, us
     - at most 50
     - 31.5
     - 30.5
   * - error at that READY, mV
     - within 1
     - -0.016
     - 0.019
   * - READY during the 2.0 V dip, mV
     - at most 100
     - 0.38
     - 0.52
   * - VDDA fall to READY low, 2.0 V dip, us
     -
     - 0.454
     - 0.443
   * - IOUT excursion while READY is high, 2.0 V dip, mV
     - at most 1
     - 23.1
     - 8.0
   * - re-wake after the 2.0 V dip, us
     - at most 50
     - 30.0
     - 30.0
   * - error at that READY, mV
     - within 1
     - -0.015
     - 0.018
   * - READY during the 1.5 V dip, mV
     - at most 100
     - 0.38
     - 0.52
   * - VDDA fall to READY low, 1.5 V dip, us
     -
     - 0.365
     - 0.342
   * - IOUT excursion while READY is high, 1.5 V dip, mV
     - at most 1
     - 80.7
     - 12.2
   * - re-wake after the 1.5 V dip, us
     - at most 50
     - 30.0
     - 30.0
   * - error at that READY, mV
     - within 1
     - -0.016
     - 0.018
   * - lowest READY in the 3.6 to 3.0 V step, V
     - at least 0.5
     - 1.080
     - 1.320
   * - IOUT excursion in the step, mV
     -
     - 3.2
     - 2.9

With the clock stopped, every dip clears READY without a clock edge, READY
stays low through the dip, and the sequence runs again in full before
READY returns, with IOUT within 0.02 mV of its final value. The in-range
step never clears READY. VDDD or VDDA absent leaves the enables and READY
low.

3 Excursion before READY falls
==============================

The excursion rows are missed. With 0.5 us edges VDDA falls at 2 V/us
(3.2 V/us from 3.6 V), and READY falls 0.34 to 0.45 us after the edge
starts, about 0.2 us after VDDA passes the trip of the headroom detector.
IOUT moves before that for two reasons. The fall itself couples into IOUT
(1.6 mV at the first step of the edge, with VDDA still at 3.0 V, where
bias_ok must not fall), and by the time READY is low VDDA is near 2.1 V,
where the channels lose their headroom. No detector that keeps bias_ok at
3.0 V could hold the 1 mV at this slew, so the figure is one of supply
rejection.

Scratch decks of the same macro at ss_3v0_m20C, with a single fall from
3.0 to 2.0 V after READY and the clock stopped, give the slew at which
the macro holds 1 mV while READY is high. Their excursions are referred
to the input through the 46.28 uS that the order run measured at that
corner. The 5 us edge stopped in
ngspice (timestep too small at node ready, 2.9 us into the edge) and gave
no figure.

.. list-table::
   :header-rows: 1

   * - Fall time (us)
     - Slew (V/us)
     - Fall to READY low (us)
     - VDDA at READY low (V)
     - Excursion while READY is high (mV)
     - VDDA at 1 mV (V)
   * - 0.5
     - 2.0
     - 0.455
     - 2.09
     - 23.3
     - 3.00
   * - 2
     - 0.5
     - 1.300
     - 2.35
     - 2.7
     - 2.61
   * - 10
     - 0.1
     - 5.467
     - 2.45
     - 0.97
     - 2.45

A falling VDDA slew of at most 0.1 V/us keeps IOUT within 1 mV while READY
is high at ss_3v0_m20C. Only that corner and only falls were run. The
detector's own delay and the fast-edge cases are recorded in
``doc/notes/order-dip-excursion.md``.
