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
specification added the cases marked R2. Each case is listed once with its
severity, the fix taken and the run that covers it. Results are from the
schematic unless a row says otherwise, and name the run that gave them.

2 Findings
==========

The table below keeps each case with its covering run and the result seen so
far. A case whose run is not built yet says so.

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
       the sequencer cleared until VDDS is up; eleven flops; fill cells only
       once the flow exists.
     - ``powerdown`` at ff_3v6_m20C, 85 C, each supply printed apart:
       76.5 nA in all at ff_3v6_m20C, 85 C (VDDA 75.3 nA, VDDD 1.3 nA), schematic, with the transistor netlist of the synthesised sequencer; the routed netlist does not exist yet
   * - DR2
     - A hot bias current raises Vds and pushes Is2 into triode at
       ss_3v0_85C and pH 10.01.
     - breaks locked rows
     - Is1 and Is2 from a temperature-flat family referenced to rppd; Is2
       knee at most 0.52 V.
     - ``channel`` prints the Is2 knee and margin at pH 10.01, reference
       servoed and held from 27 C: knee 0.19 to 0.23 V, margin 0.39 V or more at pH 10.01 at every corner, servoed and held from 27 C (0.39 V at ss_3v0_85C)
   * - DR3
     - Uncascoded vi_conv mirrors give 1.8 to 6.9 mV of systematic offset.
     - breaks locked rows
     - Every mirror branch cascoded, diode sides too; a second cascode on
       the high-voltage branches (see ``doc/notes/vi_conv-cascode-avalanche.md``).
     - ``vi`` prints IOUT at zero input at VDDA 3.0 and 3.6 V: at most 0.0019 mV input-referred at every corner at VDDA 3.0 and 3.6 V
   * - DR4
     - 10 uA tails need a gm/Id the HV PMOS cannot reach.
     - loses margin
     - 20 uA tails at gm/Id of about 16, 33.7 kOhm rppd degeneration, bias
       from the constant-gm family.
     - ``vi`` gm_us: 45.1 uS at ss_3v0_85C to 57.1 uS at ff_3v6_m20C; top gives 1.126 uA/pH at ss_3v0_85C
   * - DR5
     - Heavy matched gate lines slow the bias start-up past 5 us when slow
       and cold.
     - breaks a locked row
     - Master legs of the real unit devices, 13.75 uA for the Is2 line;
       bias_ok; BIAS count of four cycles.
     - ``bias`` with both channels' Is1 and Is2 devices on the gate lines:
       1.63 to 2.04 us at the four corners, 1.95 us at ss_3v0_m20C; top at ss_3v0_m20C wakes in 38.5 us
   * - DR6
     - Matched devices sized below 0.1 % current error.
     - loses margin
     - Is2 4500 um2 and Is1 518 um2, each as four units; Rset 4 x 4/76.6 um.
     - ``offset`` with 100 samples and ``drift`` with 30 samples:
       offset and drift_mismatch not yet judged: some samples stop in the operating point; see signoff/pending
   * - DR7
     - A2's second pole sits at its GBW with the sensor's 200 pF and 35 uA.
     - breaks a locked row
     - GBW at most 0.3 MHz at ff_3v6_m20C, nulling resistor, 120 uA output
       stage.
     - ``follower`` with Tian's probe at A2's output in the real channel,
       one loop at a time: 69.7 degrees at worst (ff_3v6_m20C), A2 loop GBW 254 kHz there
   * - DR8
     - VDDD absent, VDDA late or a VDDA dip leave enables undefined or READY
       high without a running analog side.
     - undefined behaviour
     - Latch-free shifters whose outputs are disabled while their input is
       low or unpowered; bias_ok waited for in BIAS, required for READY, and
       its fall restarts the sequence; IOUT supply-order rule.
     - ``order`` (project bench, not locked): run at ff_3v6_m20C, 85 C: VDDD absent for 200 us gives 71.6 nA on VDDA with both enables below 1 mV; the run stops at the PD release of the next case, so VDDA-late and the dip are not seen yet (listed in signoff/pending)
   * - DR9
     - Shifter, inverter and clamp gates see 3.6 V.
     - reliability
     - VDDA-domain logic on VDDL, one diode below VDDA.
     - ``top`` and ``powerdown`` print the largest enable-line voltage:
       2.71 V active at tt_3v3_27C, 3.00 V active at ff_3v6_m20C, 3.05 V in power-down at ff_3v6_m20C, 85 C
   * - DR10
     - The CI CPU budget did not close.
     - CI time
     - One whole-circuit bench for wake-up, function and current; the clock
       stops once READY is high.
     - CPU table in ``doc/cpu_time.rst``: 76.5 nA in all at ff_3v6_m20C, 85 C (VDDA 75.3 nA, VDDD 1.3 nA), schematic, with the transistor netlist of the synthesised sequencer; the routed netlist does not exist yet0
   * - DR11
     - The sign of the channel gain was undefined.
     - breaks a locked row as worded
     - Gain is -dV(out)/dVt with its sign.
     - ``channel`` gain; the case ``channel_swapped`` of ``tests/run.tcl``
       reads -1: 76.5 nA in all at ff_3v6_m20C, 85 C (VDDA 75.3 nA, VDDD 1.3 nA), schematic, with the transistor netlist of the synthesised sequencer; the routed netlist does not exist yet1
   * - DR12
     - The pH 7 servo has nothing to act on in power-down.
     - bench cannot run
     - Whole-circuit benches take the reference from a replica of the
       sensor model at the run's temperature (``isfet_vref``).
     - ``top`` prints both sources at pH 7 once READY is high: 76.5 nA in all at ff_3v6_m20C, 85 C (VDDA 75.3 nA, VDDD 1.3 nA), schematic, with the transistor netlist of the synthesised sequencer; the routed netlist does not exist yet2
   * - R2-1
     - bias_ok reached the state and the counter without a synchroniser, so
       BIAS (01) could step to READY (11) under binary coding.
     - breaks the wake-up sequence
     - bias_ok passes its own two-flop synchroniser, cleared with the rest
       of the sequencer; Gray-coded states; two more cycles in the wake-up
       budget.
     - The case ``seq bias_ok_n passes two flops`` of ``tests/run.tcl``
       follows bias_ok_n through the synthesised netlist to two flops in
       series and no other reader (passes), and finds a planted direct use;
       the ``logic`` bench is not built yet.
