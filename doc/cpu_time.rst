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

The table gives the time of each bench in the ``signoff run
signoff/amiph.toml`` that ``.ci/run`` made on a clean clone of this
revision, on an 8-core machine. The report gives no CPU time per run, so each figure is the wall time of its ngspice
runs from the times of their deck and log files. Every run has one thread
and at most eight ran at once on eight cores, so these times are close to
CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
     - Longest run (s)
   * - offset
     - 100
     - 2048
     - 94
   * - drift
     - 93
     - 2920
     - 72
   * - channel
     - 4
     - 183
     - 58
   * - vi
     - 4
     - 29
     - 14
   * - follower
     - 4
     - 32
     - 11
   * - bias
     - 4
     - 12
     - 4
   * - top
     - 4
     - 1609
     - 421
   * - powerdown
     - 1
     - 23
     - 23
   * - sweep
     - 1
     - 754
     - 754

The DC benches spend most of their time in ngspice's transient fallback for
the operating point, which every run needs. The whole run, about 7600 s of
bench time, took 1406 s of wall time on eight cores.

3 CI
====

CI runs ``make`` (netlists, synthesis and the typical sweep, about 15
minutes because the sweep is one thread) and then ``make test`` (the
project's own tests in under a minute and ``signoff run`` whole, about 30
minutes with all four corners of ``top``). On this machine ``.ci/run`` on
a clean clone took 37 minutes of wall time and 140 minutes of user CPU time.
On a two-core machine the same work takes about 100 minutes, close to the
120-minute limit.
