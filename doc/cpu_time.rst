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

The table gives the time of each bench in the last clean-clone CI run of
this revision (``.ci/run``, 8 cores, nothing else running), for ``signoff
run signoff/amiph.toml`` and ``signoff run signoff/core.toml``. The report
gives no CPU time per run, so each figure is the wall time of its ngspice
runs, from the times of their deck and log files. Every run has one
thread, so these times are close to CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
     - Longest run (s)
   * - offset
     - 100
     - 1435
     - 23
   * - drift
     - 93
     - 1785
     - 25
   * - channel
     - 4
     - 75
     - 20
   * - vi
     - 4
     - 58
     - 16
   * - follower
     - 4
     - 84
     - 24
   * - bias
     - 4
     - 76
     - 23
   * - top
     - 4
     - 2272
     - 596
   * - powerdown
     - 1
     - 31
     - 31
   * - sweep
     - 1
     - 1115
     - 1115
   * - core_loops (core.toml)
     - 4
     - 87
     - 23

The DC benches (offset, drift, channel, vi, follower) each spend about
half their time in the 10 us power-up that seeds Newton
(``benches/equilibrium.ngs``), and none falls back to a transient
operating point. The whole, about 7000 s of bench time, is held up at its
end by the typical sweep, which starts with the other benches and runs on
one thread for 19 minutes.

3 CI
====

CI runs ``make`` (netlists, synthesis and the drawn core's GDS, a few
seconds) and then ``make test``: the project's own tests and rule checks
(under a minute), ``signoff run`` on both configurations, and the sweep
plot from the sign-off run's log, so the sweep runs once. On this machine
``.ci/run`` on a clean clone took 1660 s (28 minutes) of wall time with
nothing else running, and 1856 s (31 minutes) in an earlier run of the
same circuits while the two runs of ``runs/order.toml`` held two of the
eight cores. On a two-core machine the 7000 s of bench time alone come to
about an hour, inside the 120-minute limit; that was not run.
