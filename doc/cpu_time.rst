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
revision's circuit (``.ci/run`` on 8 cores, nothing else running), for
``signoff run signoff/amiph.toml`` and ``signoff run signoff/core.toml``.
The report gives no CPU time per run, so each figure is the wall time of
its runs, from the times of their deck and log files. Every ngspice run
has one thread and the benches ran eight at a time on eight cores, so
these times are close to CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
     - Longest run (s)
   * - top
     - 4
     - 5534
     - 1440
   * - offset
     - 100
     - 4752
     - 62
   * - drift
     - 93
     - 4561
     - 66
   * - sweep
     - 1
     - 2692
     - 2692
   * - model
     - 4
     - 1436
     - 405
   * - powerdown
     - 1
     - 1334
     - 1334
   * - bias
     - 4
     - 281
     - 80
   * - channel
     - 4
     - 206
     - 65
   * - follower
     - 4
     - 196
     - 53
   * - vi
     - 4
     - 151
     - 41
   * - core_loops (core.toml)
     - 4
     - 424
     - 113
   * - flow
     - 1
     - 47
     - 47
   * - logic
     - 1
     - 1
     - 1

The benches take about 21600 s in all, against 11400 s on the revision
before. Three changes account for it. Every device is now inside the
kit's fitted model range, so no finger is wider than 10 um, and the
extracted core, which Magic writes finger by finger, has 1058 transistors
instead of 380: an offset or drift sample takes about 45 s instead of
22 s, 80 % of it in the 10 us power-up that seeds Newton. The power-down
bench now wakes the macro and enters power-down from READY, 110 us of
whole-circuit transient instead of 40 us. The top and sweep benches run
on the larger core as well, so the sweep, shortened from 165 to 155 us
and the top bench from 90 to 78 us, still take longer than before.
No DC bench log holds a transient operating point.

3 CI
====

CI runs ``make`` (netlists, synthesis, the sequencer's routed netlist from
the stock flow in about a minute, and the drawn core's GDS) and then
``make test``, which runs the project's own tests, the rule checks and
both sign-off runs with their planted faults side by side, and then the
device range check and the datasheet with its plots. On this machine
``.ci/run`` on a clean clone took 50 minutes of wall time, over the
30-minute aim, held up by the typical sweep (45 minutes on one core). On
a two-core machine the 21600 s of bench time would come to about three
hours, over the 120-minute limit; that was not run. The miss is listed
in ``signoff/pending`` (ci_time) with the attempts that were made.

4 With the start-up trim
========================

The trim doubled the cost of most runs. The routed sequencer with its
search has 2930 transistors instead of 736, and a microsecond of clocked
transient of the sequencer alone took 65.5 s instead of 6.0 s. The
extracted core has 2178 transistors instead of 1054, 256 of them shorted
dummies of the trim array. The whole-circuit transients and every DC
sample grew accordingly.

A clean-clone ``.ci/run`` of the first complete revision was stopped after
50 minutes: the typical sweep, the four top runs and the power-down run
each held more than 4 GB of saved vectors, and the sweep was ended by the
kernel for lack of memory. In that run an offset sample took 207 to
226 s, against about 47 s before, with the machine short of memory, and
no top run had finished after 47 minutes. A top run at tt_3v3_27C, alone
with eleven other runs on the eight cores, did not finish in 45 minutes
(``build/signoff/new_top``).

The following were changed for CI time and memory. The whole-circuit
benches keep only the vectors that they read. The sweep lost its
power-down cycle and second wake-up. The drift bench runs the trim search
only at its three corners, not on the 90 mismatch samples. The planted
faults that need a simulation rerun a copy of their row at the typical
corner alone. The cold power-up of 40 us, which ss_3v0_m20C needs with
the trim, is limited to the runs below 0 C of the benches that run there.
The bench time of this revision is estimated at 50000 to 55000 s, which
is close to the 120-minute limit on eight cores and far over the
30-minute aim. It is listed in ``signoff/pending`` (ci_time).

5 Whole-circuit transients out of CI
====================================

The CI run of the trim revision stopped at its 120-minute limit, with the
core's sign-off passed and the whole-circuit transients still running.
Timed in stages beside seven other runs, a top run at tt_3v3_27C took
1576 s for its first 12 us of 78 us, and 100 to 280 s for each clocked
microsecond after the PD release: about two hours a run. The sequencer's
edges set its steps (``doc/notes/whole-circuit-time.md``, with the
numerical settings tried). The top, sweep and power-down benches now run
outside CI by ``make whole`` (``runs/whole.toml``), and their locked rows
stand in ``signoff/pending``.

The DC samples were made cheaper as well. With mismatch every analysis
costs about 5 s of set-up against 16 ms a Newton iteration (offset sample
2 at tt_3v3_27C: an operating point 6.2 s with 24 iterations, a 101-point
dc sweep 8.6 s with 224), and an offset sample spent 79 s in its seeding
power-up, 30 s in three servo steps, 39 s in two operating points and
about 140 s in the trim search, whose eight codes each took an operating
point and a ramp. Now the search reads a table of codes that one sweep a
side fills (``benches/trim_word.ngs``), the servo takes two steps, the
offset's sensitivity comes from one two-point sweep, and the seeding
power-up of the benches on ``benches/readout.sp`` runs with a 1 pC charge
tolerance (32 s in place of 76 s). An offset sample then takes about
100 s and a drift sample about 108 s (ff_3v6_m20C), with the same figures
to 5 digits where they were compared.

A clean-clone ``.ci/run`` of this revision took 100.8 minutes on the
eight cores, with 39600 s of CPU (user time of the run), while one top run
of ``make whole`` ran beside it. In it the offset samples ran from 19:13
to 20:00 and the drift samples from 19:59 to 20:44, about 150 and 170 s a
sample beside seven other runs, the model bench took about 31 minutes a
corner from the start, and the trim bench and the planted faults ended
the run. Its one failure was the planted READY fault, whose patch no
longer applied to the sequencer with the search; it was rebased and its
copy fails the logic bench with 145 failures. The aim of 30 minutes is not
met (``signoff/pending``, ci_time).

6 Merged fingers
================

Magic writes the drawn core finger by finger, and every ngspice Newton
iteration evaluates PSP103 once an instance: in offset sample 10 at
tt_3v3_27C the matrix load took 4.5 of the 5.0 s of an operating point.
The benches now simulate the sign-off run's extraction with each group of
parallel fingers as one device (``make core_sim``,
``doc/notes/merged-fingers.md``): 772 MOS instances in place of 2178,
exact without mismatch. Timed on this machine with ``signoff sim``, one
bench at tt_3v3_27C, six runs at once:

.. list-table::
   :header-rows: 1

   * - Run
     - Finger netlist (s)
     - Merged (s)
   * - offset sample, alone
     - 85
     - 35
   * - offset sample, six at once
     - 150 (CI, eight at once)
     - 46 to 52
   * - drift sample, six at once
     - 170 (CI, eight at once)
     - 41 to 47
   * - trim bench
     - up to 397 (CI)
     - 103
   * - channel bench
     - up to 236 (CI)
     - 52
   * - model bench, readout deck
     - 417 (CI)
     - 111
   * - model bench, wake deck
     - 445 (CI)
     - 154

The sequencer's own deck of the model bench (381 s a corner) does not
simulate the core and is unchanged.

In the clean-clone ``.ci/run`` of commit 325e453, the first with the
merged core and the noise, rejection and supply benches, CI took 51.5
minutes and 18300 s of CPU (user time of the run), with two top runs of
``runs/whole.toml`` beside it on the same eight cores. The bench times
of that run, from the times of their files, were the following.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Seconds
     - Longest run (s)
   * - offset
     - 100
     - 6927
     - 122
   * - drift
     - 96
     - 6550
     - 110
   * - model
     - 4
     - 5721
     - 1561
   * - bias
     - 4
     - 523
     - 159
   * - follower
     - 4
     - 511
     - 162
   * - trim
     - 3
     - 363
     - 129
   * - vi
     - 4
     - 333
     - 113
   * - compliance
     - 4
     - 292
     - 83
   * - channel
     - 4
     - 275
     - 92
   * - cmrr
     - 4
     - 172
     - 46
   * - psrr
     - 4
     - 164
     - 43
   * - noise
     - 4
     - 151
     - 47
   * - flow
     - 1
     - 132
     - 132
   * - supply
     - 1
     - 50
     - 50

The model bench is now the longest single run: its readout, trim and
wake decks simulate the core, but its sequencer deck does not.

The clean-clone ``.ci/run`` of commit 8193bff, which adds the bias
bench's 5 ns step and the supply bench at every corner, took 39.2
minutes and 15940 s of CPU (user time of the run), with one top run of
``runs/whole.toml`` beside it. Its benches took 15970 s of run time in
all: the offset samples 4926 s, the drift samples 4786 s, the model
bench 4242 s (1091 s at most a corner), and every other bench under
500 s. The aim of 30 minutes and 10000 s is still not met
(``signoff/pending``, ci_time).
