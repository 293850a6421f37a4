.. ============================================================================
.. design_review.rst    faults found in the plan, fixes and runs
.. ============================================================================

=====================
amiph design review
=====================

1 Method
========

The plan was reviewed by reading, before any circuit existed, by reviewers
who worked concrete cases through it. A second review of the plan and the
specification added the cases marked R2, a review of the first whole
circuit, with its netlists read and its benches run again, added the cases
marked R3, and a review of the drawn core and of the plan beyond the
specification, the start-up trim among it, added the cases marked R4. Each case is listed once with its severity, the fix taken and
the run that covers it.

Unless a row says otherwise, "CI run" means ``signoff run
signoff/amiph.toml`` in the clean-clone ``.ci/run`` made on this
revision's circuit (8 cores), in which the two channels are the drawn
core, extracted, and every other block is its schematic. Its figures were
read from the run's logs and ``values.csv``.

2 Findings
==========

The table below keeps each case with its covering run and the result of
that run. A case whose run is not built yet says so.

.. list-table::
   :header-rows: 1
   :widths: 6 30 12 30 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and result
   * - DR1
     - Flop and decap leakage at ff, 85 C alone can exceed the 200 nA
       power-down row on VDDD.
     - breaks a locked row
     - Sequencer on a switched domain VDDS behind an HV PMOS header in
       ``pd_switch``, off while PD is high; READY clamped low; POR_N holds
       the sequencer cleared until VDDS is up; twelve flops; fill cells only
       once the flow exists.
     - ``powerdown`` at ff_3v6_m20C, 85 C, entered from READY, each
       supply printed apart, CI run of the revision before the start-up
       trim, not repeated on this one (``signoff/pending``), with the
       routed sequencer netlist: 53.7 nA in all 40 to 50 us after the
       entry (VDDA 52.5 nA, VDDD 1.26 nA), 63.5 nA 10 to 20 us after it
       (R4-4).
   * - DR2
     - A hot bias current raises Vds and pushes Is2 into triode at
       ss_3v0_85C and pH 10.01.
     - breaks locked rows
     - Is1 and Is2 from a temperature-flat family referenced to rppd; Is2
       knee at most 0.52 V.
     - ``channel`` prints the Is2 knee and its margin at pH 10.01, the
       reference servoed and held from 27 C, CI run: knee 0.22 to 0.26 V,
       margin 0.33 V or more (ss_3v0_85C).
   * - DR3
     - Uncascoded vi_conv mirrors give 1.8 to 6.9 mV of systematic offset.
     - breaks locked rows
     - Every mirror branch cascoded, diode sides too; a second cascode on
       the high-voltage branches (``doc/notes/vi_conv-cascode-avalanche.md``).
     - ``vi`` prints IOUT at zero input at VDDA 3.0 and 3.6 V, CI run: at
       most 0.0015 mV input-referred at every corner.
   * - DR4
     - 10 uA tails need a gm/Id the HV PMOS cannot reach.
     - loses margin
     - 20 uA tails at gm/Id of about 16, 33.7 kOhm rppd degeneration, bias
       from the constant-gm family.
     - ``vi`` gm_us, CI run: 45.1 uS at ss_3v0_85C to 57.0 uS at
       ff_3v6_m20C; ``top`` gives 1.125 uA/pH at ss_3v0_85C.
   * - DR5
     - Heavy matched gate lines slow the bias start-up past 5 us when slow
       and cold.
     - breaks a locked row
     - Master legs of the real unit devices, now 27.5 uA for the Is2 line;
       bias_ok; BIAS count of four cycles.
     - ``bias`` with the extracted core's gate lines as load, each end
       current within 0.1 % of the deck's Newton equilibrium, CI run: 3.29
       to 4.77 us, slowest at ss_3v0_85C, now that every gate line starts
       from its power-down state at VDDA (R4-4). The crossings (``make
       crossings``, an earlier revision) gave at most 4.21 us. The planted
       fault ``tests/faults/is2_master_leg.patch`` leaves bias_ok low at
       every corner, so no start-up time is printed, and it is caught in
       the CI run.
   * - DR6
     - Matched devices sized below 0.1 % current error.
     - loses margin
     - Is2 8550 um2 and Is1 518 um2, each as four units; Rset 4 x 4/76.6 um;
       vi_conv mirrors and tails at 200/20 um (``doc/offset_shares.rst``,
       ``doc/notes/vi_conv-mirror-mismatch.md``).
     - ``offset`` on 100 samples, CI run: 3 sigma -2.83 to +3.06 mV
       against 6 mV, outside the 3 mV stretch (``signoff/pending``); the
       finger netlist before the trim gave -2.68 to +2.71 mV. ``drift``
       on 30 samples at each of its corners: -0.63 to +1.01 mV against
       2 mV.
   * - DR7
     - A2's second pole sits at its GBW with the sensor's 200 pF and 35 uA.
     - breaks a locked row
     - GBW at most 0.3 MHz at ff_3v6_m20C, nulling resistor, 120 uA output
       stage.
     - ``follower`` with Tian's probe in each of the four loops of the
       extracted core, one loop at a time, CI run: 68.6 deg at worst
       (ff_3v6_m20C), A2 loop GBW 252 kHz there. ``core_loops`` of
       ``signoff/core.toml`` gives the same 68.6 deg.
   * - DR8
     - VDDD absent, VDDA late or a VDDA dip leave enables undefined or READY
       high without a running analog side.
     - undefined behaviour
     - Latch-free shifters whose outputs are disabled while their input is
       low or unpowered; bias_ok waited for in BIAS, required for READY, and
       its fall restarts the sequence; IOUT supply-order rule.
     - ``order`` bench through ``make order`` (outside CI) at ss_3v0_m20C
       and ff_3v6_m20C at 85 C (``doc/order.rst``): with VDDD absent VDDA
       draws 0.30 and 44.8 nA and both enables stay under 0.04 mV; READY
       stays under 0.6 mV with VDDA absent and wakes 30.5 to 31.5 us after
       VDDA returns, within 0.02 mV of final.
   * - DR9
     - Shifter, inverter and clamp gates see 3.6 V.
     - reliability
     - VDDA-domain logic on VDDL, one diode below VDDA.
     - ``top`` and ``powerdown`` print the largest enable-line voltage, CI
       run: 3.14 V through the wake-up at ff_3v6_m20C, 3.26 V in
       power-down at ff_3v6_m20C, 85 C, against the 3.3 V rating.
   * - DR10
     - The CI CPU budget did not close.
     - CI time
     - One whole-circuit bench for wake-up, function and current; the clock
       stops once READY is high.
     - ``doc/cpu_time.rst``: ``top`` takes 5534 s over its four corners,
       1440 s at most for one, with the routed sequencer and the core
       extracted finger by finger (R4-6).
   * - DR11
     - The sign of the channel gain was undefined.
     - breaks a locked row as worded
     - Gain is -dV(out)/dVt with its sign.
     - ``channel`` gain, CI run: 0.99994 to 0.99995 for both channels at
       every corner. The case ``channel_swapped`` of ``tests/run.tcl``, a
       stand-in channel wired the wrong way round, reads -1.
   * - DR12
     - The pH 7 servo has nothing to act on in power-down.
     - bench cannot run
     - Whole-circuit benches take the reference from a replica of the
       sensor model at the run's temperature (``isfet_vref``).
     - ``top`` prints both sources at pH 7 once READY is high, CI run:
       0.779 V (ff_3v6_m20C) to 0.837 V (ss_3v0_85C), the two channels
       within 0.13 mV of each other.
   * - R2-1
     - bias_ok reached the state and the counter without a synchroniser, so
       BIAS (01) could step to READY (11) under binary coding.
     - breaks the wake-up sequence
     - bias_ok passes its own two-flop synchroniser, cleared with the rest
       of the sequencer; Gray-coded states; two more cycles in the wake-up
       budget.
     - The case ``seq bias_ok_n reaches D only through two flops, else
       resets`` of ``tests/seq.tcl`` follows bias_ok_n through the
       synthesised netlist (passes), and finds a planted direct use. The
       ``logic`` bench of the CI run (``benches/logic_tb.sv``, around the
       model and ``rtl/seq.sv``) holds bias_ok low for 100 edges, in which
       the sequence stays in BIAS, and then checks that READY follows the
       synchronised bias_ok by the expected count of edges, with no
       failure.
   * - R3-1
     - Nearly every DC operating point was ngspice's transient fallback,
       a 10 us snapshot; at ss_3v0_m20C it made the channel sweep read
       21 mV low at pH 4.01.
     - wrong figures
     - Transient fallback switched off (``optran``); every DC bench seeds
       Newton with the node voltages of a 10 us power-up (first 40 us) and then solves
       the operating point by Newton (``benches/equilibrium.ngs``); sweeps
       continue from that point
       (``doc/notes/dc-operating-points.md``). The note that blamed Is1
       headroom was withdrawn.
     - CI run: no DC bench log holds a transient operating point; gain and
       linearity met at ss_3v0_m20C (0.99995, 0.00085 mV). The case
       ``offset_no_equilibrium`` of ``tests/run.tcl``, a stand-in that
       cannot converge, makes the offset bench print no figure.
   * - R3-2
     - With CLK stopped after READY, a VDDA dip to 1.5 V left bias_ok and
       READY high while IOUT was off by about 85 mV.
     - wrong output flagged valid
     - A VDDA headroom comparator in bias_gen pulls bias_ok away below
       2.33 to 2.50 V (``doc/notes/bias_gen-headroom-detector.md``); a
       flop in seq, cleared asynchronously by bias_ok's loss, gates READY
       and sends the sequence back to OFF.
     - ``order`` bench at ss_3v0_m20C and ff_3v6_m20C at 85 C, outside CI
       (``make order``, ``doc/order.rst``): in both dips READY falls 0.31
       to 0.43 us into the 0.5 us edge without a clock, stays under 0.1 mV
       through the dip, and returns only after a whole sequence, 30.0 us
       after VDDA, within 0.02 mV of final. IOUT moves by 3.3 to 29.9 mV
       before READY falls, which misses the project's 1 mV excursion row;
       the edge alone couples 1.6 mV with VDDA still in range, so it is
       listed in ``signoff/pending``. The ``slew`` bench (``make slew``)
       holds 1 mV at both corners for falls of 0.05 V/us, the limit that
       the datasheet states (0.60 and 0.71 mV). ``tests/seq.tcl``
       (Icarus, RTL and netlist) drops bias_ok in SETTLE and READY with the
       clock stopped and passes, and fails on the planted copy without the
       clear.
   * - R3-3
     - The results of DR10 to DR12 repeated DR1's text.
     - wrong record
     - Each row gives its own run and result.
     - This table.
   * - R3-4
     - CI ran the typical sweep twice and took 37 minutes.
     - CI time
     - One sweep, in the sign-off run, with the plot made from its log;
       operating points without the transient fallback.
     - ``doc/cpu_time.rst``: 44 minutes on 8 cores with nothing else
       running, over the 30-minute aim. The sweep alone takes 30 minutes with the routed sequencer, and
       looser tolerances stop on a time step at the first clock edges
       (``doc/notes/sweep-time-out.md``); before the routed sequencer the
       same CI took 28 minutes.
   * - R3-5
     - A shorter SETTLE cannot reach the 20 us stretch alone.
     - stretch row
     - SETTLE is 26 cycles, 1.5 times the slowest settling
       (``doc/notes/seq-settle-count.md``).
     - ``top`` prints settle_us beside wake_us, CI run: wake 34.5 to
       36.5 us, slowest at ss_3v0_m20C. The stretch row is printed as
       missed.
   * - R3-6
     - The drift budget missed the temperature swing of the Vds
       coefficient.
     - breaks a locked row
     - Each block's share measured (``doc/offset_shares.rst``); the
       largest shares, the vi_conv mirrors and Is2, were enlarged.
     - ``drift`` on 30 samples at tt_3v3_27C, ss_3v0_85C and ff_3v6_m20C,
       CI run: -0.63 to +1.01 mV, worst at ff_3v6_m20C.
   * - R3-7
     - A fast 3.6 to 3.0 V step inside the range could disturb IOUT while
       READY is rightly high.
     - datasheet figure
     - Treated as supply rejection; READY must stay high.
     - The step case of the ``order`` bench (``doc/order.rst``): READY
       stays high (1.08 V at least at ss_3v0_m20C), and IOUT moves by 3.5
       mV (ss_3v0_m20C) and 3.2 mV (ff, 85 C) at 1.2 V/us. The ``slew``
       bench (``make slew``) holds 1 mV at both corners for falls of
       0.05 V/us, which the datasheet states (0.60 mV at ss_3v0_m20C and
       0.71 mV at ff, 3.6 V, 85 C); at 0.1 V/us it reads 0.96 mV
       at ss_3v0_m20C and 1.02 mV at ff, 3.6 V, 85 C.
   * - R3-8
     - No bench exercises the asynchronous READY clear.
     - untested function
     - Benches that drop bias_ok in SETTLE and READY with CLK stopped.
     - ``tests/seq.tcl`` in CI, on the RTL and the synthesised netlist
       (passes, and catches ``tests/faults/seq_no_async_clear.patch``),
       and the ``logic`` bench of the CI run around the model
       (``benches/logic_tb.sv``): bias_ok lost in SETTLE and in READY with
       CLK stopped clears READY at once, and READY returns only after the
       whole sequence, with no failure. The same bench fails 13 of its
       checks with ``seq_no_async_clear.patch`` applied, and the planted
       fault ``seq_ready_wrong_bit.patch`` fails it in CI.
   * - R4-1
     - bias_ok rose at about a quarter of the Is2 current, and the CLK
       range was a ratio, not a run.
     - wrong output flagged valid
     - The detector is a stack of two 9.375/9.5 um gates on the Is2 gate
       line, one finger of an Is2 unit, against 90 % of a unit finger's
       current from the same reference; the start-up boost stops with it.
       CLK range 0.8 to 1.25 MHz.
     - ``bias`` prints the Is2 fraction at the rise of bias_ok as a row of
       the project's own, CI run: 0.966 to 0.982 at tt and both slow
       corners, 1.119 at ff_3v6_m20C, where the boost carries Is2 past its
       final value before bias_ok rises. ``make clock`` (``doc/clock.rst``,
       outside CI, before the start-up trim) at ss_3v0_85C: 0.275 mV at
       READY at 1.25 MHz and a 44.38 us wake-up at 0.8 MHz. The 1.53 us from bias_ok to a settled
       bias (at most, at ff_3v6_m20C) is within two cycles at 1.25 MHz.
   * - R4-2
     - Most matched devices lay outside the model's fitted range.
     - wrong figures
     - Every device inside it, at the same W/L and area: series stacks of
       gates of at most 10 um and fingers of at most 10 um
       (``doc/notes/core-model-range.md``,
       ``doc/notes/vi_conv-model-range.md``,
       ``doc/notes/bias_gen-settled-bias-ok.md``); the core redrawn, now
       517.2 x 834.2 um.
     - ``make devices`` (``scripts/device_range.tcl``) in CI on every leaf
       netlist and on the core extracted by the sign-off run, with its
       known-answer cases in ``tests/devices.tcl``: no device out of
       range. DRC, LVS and ``scripts/rules.tcl`` clean on the new core.
       Every row re-run in the CI run; the moves are in
       ``doc/notes/rows-after-model-range.md``.
   * - R4-3
     - The start-up bench could not see a bias that settles to the wrong
       current.
     - wrong figures
     - Each end current is compared with the Newton equilibrium of the same
       deck; a start-up time is printed only within 0.1 % of it and after
       bias_ok has risen.
     - ``tests/run.tcl``, case bias_settles_low: a stand-in that settles
       4.9 % low prints no start-up time, and bias_settles, a good one,
       prints 2.30 us. CI run: every end current
       within 0.001 % of its equilibrium; the planted Is2 master-leg fault
       leaves bias_ok low at all four corners (``signoff sim`` of the
       patched copy) and fails spec:startup in the CI run.
   * - R4-4
     - The power-down current was never measured after leaving READY.
     - breaks a locked row
     - The bench enters power-down 10 us after READY. Every PMOS gate line
       of bias_gen, vi_conv and the followers has a 1/1 um PMOS pull-up to
       VDDA, gated by ``pd_drive``, which swings from VDDA down to about a
       PMOS threshold over a rail two NMOS diodes above VSS
       (``doc/notes/pd_pullup-drive.md``).
     - ``powerdown`` at ff_3v6_m20C, 85 C, CI run of the revision before
       the start-up trim: 63.5 nA 10 to 20 us
       after the entry (project row, at most 200 nA) and 53.7 nA 40 to
       50 us after it (supply_pd), against 1471.9 and 360.7 nA without the
       pull-ups. Largest pull-up gate voltage 2.37 V in power-down and
       1.93 V through the wake-up, 3.26 V in the drive (VDDL on its
       inputs).
   * - R4-5
     - The review table still showed stale results.
     - wrong record
     - Each row regenerated by hand from the log of the run that it names.
     - This table.
   * - R4-6
     - The long transients started last, and CI took 45 minutes.
     - CI time
     - The lock lists the whole-circuit rows first; the tests, rule checks
       and both sign-off runs go side by side; the top and sweep schedules
       and the seeding power-up's step were shortened.
     - Not met: the clean-clone CI took 50 minutes on 8 cores with about
       21600 s of benches (``doc/cpu_time.rst``), because the core
       extracted finger by finger has 1058 transistors instead of 380.
       Listed in ``signoff/pending`` (ci_time).
   * - R4-7
     - The flow needed FLOW_HOME from the environment.
     - bench cannot run
     - ``flow/run.tcl`` sets and passes on the fallback; it also drops a
       parallel make's jobserver (``doc/notes/flow-parallel-make.md``).
     - ``signoff sim signoff/amiph.toml flow`` with FLOW_HOME unset:
       setup slack 4.83 ns, hold slack 0.153 ns, no violation.
   * - R4-8
     - The project's own rule checks re-implement a layout engine.
     - maintenance
     - Left for the drawing of the whole macro, when the checks move to
       KLayout's region engine.
     - Not built yet; ``scripts/rules.tcl`` still runs in CI, clean on the
       new core.
   * - R4-9
     - The trim is temperature-independent only if the fractions of Is1
       and Is2 agree.
     - breaks a row
     - One trim current per channel, split 4 : 11 (20 : 55) by cascoded
       mirrors into node A and out of the source
       (``doc/notes/trim-dac.md``).
     - The two fractions of one unit agree within 0.02 % (schematic,
       scratch decks of the trim note). trim_drift in ``drift`` at
       tt_3v3_27C, ss_3v0_85C and ff_3v6_m20C without mismatch, CI run;
       before CI, -0.021, -0.018 and -0.024 mV. Not run on the mismatch
       samples, for CI time (``signoff/pending``, trim_drift_samples).
   * - R4-10
     - Binary legs are not monotonic at the major carry on mismatch
       samples.
     - breaks a row
     - 64 unit cells per channel, each a stack of four 0.96/10 um gates
       with its own switch, in one common-centroid array with the channels
       on a checkerboard and the bits in a ruler sequence
       (``doc/notes/core-trim-layout.md``).
     - trim_step (every step at every corner, ``trim``) and
       trim_step_carry (the step into the sign bit on each of the 100
       offset samples), CI run; before CI, 0.2501 to 0.2502 mV at
       tt_3v3_27C (schematic) and 0.245 to 0.266 mV at the carry on three
       samples.
   * - R4-11
     - High-side switches for the trim have no safe drive.
     - breaks a row
     - The trim units are switched at the low side by NMOS gated from the
       level shifters' VDDL.
     - The top and power-down benches include the trim lines in
       hv_gate_max_v, CI run.
   * - R4-12
     - The search checks neither SIGN nor its range.
     - wrong result stored
     - A seventh step requires SIGN to differ across the final pair, and
       SIGN must read alike at the last two edges of every step; CAL_FAIL
       rises otherwise, with TRIM_IN applied and shown on TRIM_OUT, which
       are clamped low in power-down (``out_clamp``).
     - Logic bench, CI run: SIGN stuck at each level, toggling, offsets
       beyond both ends, PD and bias_ok loss in the search, CAL low with
       TRIM_IN at both end codes. The planted SIGN polarity fault gives 65
       failures.
   * - R4-13
     - The search must not multiply the CI time.
     - CI time
     - The offset bench runs the search from each sample's own
       equilibrium, the drift bench at its three corners. Newton does not follow a change of the word, so the
       codes are swept in from T = 0, 32 points a code, one sweep to the end of each block that the search
       reaches, into a table that the search reads (``benches/trim_word.ngs``, ``doc/notes/trim-dac.md``).
     - Not met: the sequencer with its search has 2930 transistors instead
       of 736 and the extracted core 2178 instead of 1054; a whole-circuit
       transient now takes about two hours, so the top, sweep and
       power-down benches run outside CI by ``make whole``
       (``doc/notes/whole-circuit-time.md``). An offset sample takes about
       100 s with the search. CI time is in ``signoff/pending`` (ci_time).
   * - R4-14
     - Power-down current, offset stretch and CLK-end error were shown from
       runs before the trim.
     - wrong record
     - Each says which revision it was run on.
     - README, datasheet, ``doc/clock.rst``.
