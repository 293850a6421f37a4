.. ============================================================================
.. cpu_time.rst    CPU time of the benches and of CI
.. ============================================================================

==================
amiph CPU time
==================

1 First whole-circuit deck
==========================

The first whole-circuit deck to run through was the ``top`` bench at
tt_3v3_27C: 130 us of transient, with the sequencer as sg13g2_stdcell
transistors and every analog block as sg13_hv transistors, took 437 CPU
seconds, 3.4 s per simulated microsecond. It ran with trap integration,
reltol 1e-5 and trtol 1, which the sequencer's transistors need
(``doc/notes/seq-transient-nan.md``). The plan's estimate was 1.5 to 2.5 s
per microsecond.

2 Benches
=========

The table gives the time of each bench in the clean-clone CI run of this
revision (``.ci/run``, 8 cores), for ``signoff run signoff/amiph.toml``
and ``signoff run signoff/core.toml``. The report gives no CPU time per
run, so each figure is the wall time of its ngspice runs, from the times
of their deck and log files. Every run has one thread, and the two ngspice
runs of ``runs/order.toml`` shared the machine for the whole of CI, so these
times are close to CPU time but somewhat longer than on an idle machine.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
     - Longest run (s)
   * - offset
     - 100
     - 2426
     - 45
   * - drift
     - 93
     - 2158
     - 31
   * - channel
     - 4
     - 104
     - 28
   * - vi
     - 4
     - 75
     - 21
   * - follower
     - 4
     - 98
     - 27
   * - bias
     - 4
     - 81
     - 24
   * - top
     - 4
     - 2390
     - 617
   * - powerdown
     - 1
     - 31
     - 31
   * - sweep
     - 1
     - 1144
     - 1144
   * - core_loops (core.toml)
     - 4
     - 70
     - 18

The DC benches (offset, drift, channel, vi, follower) each spend about
half their time in the 10 us power-up that seeds Newton
(``benches/equilibrium.ngs``), and none falls back to a transient
operating point. The whole, about 8600 s of bench time, is held up at its
end by the typical sweep, which starts with the other benches and runs on
one thread for 19 minutes.

3 CI
====

CI runs ``make`` (netlists, synthesis and the drawn core's GDS, a few
seconds) and then ``make test``: the project's own tests and rule checks
(under a minute), ``signoff run`` on both configurations, and the sweep
plot from the sign-off run's log, so the sweep runs once. On this machine
``.ci/run`` on a clean clone took 1856 s (31 minutes) of wall time, with
the two runs of ``runs/order.toml`` on two of the eight cores throughout.
On an idle 8-core machine it should come close to the 30-minute aim, since
the sweep and the slowest ``top`` run set the end; that was not run. On a
two-core machine the 8600 s of bench time alone come to about 72 minutes,
inside the 120-minute limit; that was not run either.
