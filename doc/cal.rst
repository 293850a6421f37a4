==========================================
amiph calibrating wake-up (``make cal``)
==========================================

1 Run
=====

``make cal`` runs ``benches/cal.sp`` under ``runs/cal.toml`` at
tt_3v3_27C and at ss_3v0_85C, the slowest corner for the wake-up. CAL is
high at the PD release and TRIM_IN is zero. Both sensors sit at pH 7, where
their thresholds are equal, so the search nulls the macro's own offset.
A stand-in for the chip's converter averages the virtual ground's current
with an RC of 2 us and drives SIGN through a comparator with a 20 ns edge
and 1 kOhm. After READY the pH steps to 7.10, which moves the differential
threshold by 2.49 mV and gives the sensitivity that refers IOUT to the
input.

The bench prints the following figures, whose rows are those of
``runs/cal.toml``.

.. list-table:: Figures of the calibrating wake-up
   :header-rows: 1

   * - Figure
     - Row
     - Meaning
   * - cal_wake_us
     - at most 200 us
     - PD release to READY, search included
   * - cal_word, cal_fail
     - cal_fail at most 0
     - word on TRIM_OUT and CAL_FAIL at the end of the run
   * - cal_error_mv
     - -0.5 to 0.5 mV
     - IOUT at READY, input-referred
   * - cal_residual_mv
     - -0.5 to 0.5 mV
     - IOUT settled after READY, input-referred

2 Status
========

The run has not been made on this revision. The sequencer with its search
has four times the transistors of the first one, and the extracted core
twice, so a whole-circuit transient runs at about half its former speed;
the 232 us of this bench would take over two hours a corner, which did not
fit beside the CI run. The bench's readings are tested on stand-ins
(``tests/cases/amiph_cal*.sp``: a good search, a failed one, and a READY
that never rises). The search itself is shown by the logic bench on the
RTL and the synthesised netlist, and on the transistors by the offset and
drift benches, which run the same search at DC.
