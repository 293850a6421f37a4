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

The table gives the time of each bench in the last clean-clone CI run
with nothing else running (``.ci/run``, 8 cores, on an earlier revision
whose CI benches, cells and layout this one keeps unchanged), for ``signoff
run signoff/amiph.toml`` and ``signoff run signoff/core.toml``. The report
gives no CPU time per run, so each figure is the wall time of its runs,
from the times of their deck and log files. Every ngspice run has one
thread, so these times are close to CPU time; the flow ran on two.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
     - Longest run (s)
   * - powerdown
     - 1
     - 48
     - 48
   * - top
     - 4
     - 3836
     - 966
   * - model
     - 4
     - 787
     - 203
   * - flow
     - 1
     - 59
     - 59
   * - channel
     - 4
     - 104
     - 29
   * - bias
     - 4
     - 86
     - 23
   * - vi
     - 4
     - 78
     - 22
   * - sweep
     - 1
     - 1783
     - 1783
   * - follower
     - 4
     - 115
     - 30
   * - drift
     - 93
     - 2257
     - 33
   * - offset
     - 100
     - 2177
     - 29
   * - logic
     - 1
     - 0
     - 0
   * - core_loops (core.toml)
     - 4
     - 97
     - 27

The DC benches spend about half their time in the 10 us power-up that
seeds Newton (``benches/equilibrium.ngs``), and none falls back to a
transient operating point. The whole, about 11400 s of bench time, is held
up by the typical sweep, which runs on one thread for 30 minutes. The
routed sequencer netlist made the whole-circuit transients about 65 %
slower than the synthesised one (``doc/notes/sweep-time-out.md``).

3 CI
====

CI runs ``make`` (netlists, synthesis, the sequencer's routed netlist from
the stock flow in about a minute, and the drawn core's GDS) and then
``make test``: the project's own tests and rule checks, ``signoff run`` on
both configurations with their planted faults, and the datasheet with its
plots from the sign-off runs. On this machine ``.ci/run`` on a clean clone
took 2622 s (44 minutes) of wall time with nothing else running, over the
30-minute aim, because the sweep alone takes 30 minutes. On a two-core
machine the 11400 s of bench time come to about 95 minutes, inside the
120-minute limit; that was not run. The clean-clone run of this revision
took 3676 s (61 minutes) and passed, but it shared the machine with
``make slew`` for its first 33 minutes (two ngspice runs of half an hour),
so its time is not the CI time alone; the sign-off run of
``signoff/amiph.toml`` took 3400 s of it.
