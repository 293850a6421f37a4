.. ============================================================================
.. clock.rst    wake-up at both ends of the CLK range
.. ============================================================================

=====================
amiph CLK range runs
=====================

1 Method
========

The CLK range of the datasheet, 0.8 to 1.25 MHz, is shown by the top bench
(``benches/top.sp``) at its two ends at ss_3v0_85C, the corner where the
wake-up and the settling after fol_en are slowest. The runs are made by
``make clock`` (``runs/clock.toml``), outside CI because each takes about
a quarter of an hour of one core. The corner parameter ``clk_period`` sets
the clock; CI runs the same bench at 1 MHz from ``benches/clock.inc``.
The two channels are the drawn core, extracted, with every device inside
the kit's fitted model range, and every other block is its schematic.
The power-down pull-ups of the PMOS gate lines were not yet in these
runs; they are off while the macro is awake. The runs were made on the
revision before the start-up trim and have not been repeated on this one.

2 Results
=========

The table gives the figures that the top bench printed in that run
(SIGNOFF PASS for ``runs/clock.toml``).

.. list-table::
   :header-rows: 1

   * - CLK
     - PD release to READY (us)
     - Error at READY (mV)
     - fol_en to 1 mV (us)
     - Row
   * - 1.25 MHz
     - 29.01
     - 0.275
     - 17.59
     - met, 1 mV limit with 0.72 mV to spare
   * - 0.8 MHz
     - 44.38
     - not judged
     - 17.49
     - met, 50 us limit with 5.6 us to spare

At 0.8 MHz READY rises after the bench's pH 4.01 window has begun, so
the error at READY is not judged there; it is smallest at the low end in
any case, where SETTLE lasts longest. The first range, 0.69 to 1.54 MHz,
was a ratio of figures taken at 1 MHz; its ends, run at this corner on
the earlier macro, gave a wake-up of 50.57 us and an error of 1.024 mV.

3 BIAS count
============

The bias bench (``signoff run signoff/amiph.toml``, every corner) gives
the time from bias_ok to the last entry of every bias current into its
1 % band. It is at most 1.53 us, at ff_3v6_m20C, where the start-up boost
overshoots and bias_ok rises with Is2 at 113 % of its final value. At
1.25 MHz the two-flop synchroniser that passes bias_ok on to the
sequencer takes at least two cycles, 1.6 us, and the BIAS count of four
cycles, 3.2 us, has run before bias_ok is read, so the followers are
enabled on a bias within 1 % at the highest CLK.
