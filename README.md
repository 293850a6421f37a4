<!-- ========================================================================
     README.md    amiph differential ISFET pH readout macro
     ======================================================================== -->

# amiph

amiph is an analog hard macro for IHP SG13G2 that reads a Si3N4 ISFET against
a SiO2 ISFET sharing one reference electrode, for a biomedical pH
microsystem. Each sensor is held at 35 uA and 0.4 V by its own
source-and-drain follower channel, so its source voltage follows its
threshold. A source-degenerated V-I converter of 50 uS turns the difference
of the two sources into a current that the chip's current-input sigma-delta
converter takes at a 1.5 V virtual ground. The macro uses sg13_hv devices
only, runs from VDDA = 3.0 to 3.6 V at -20 to 85 C, and a small wake-up
sequencer on a switched 1.2 V domain brings it out of power-down.

```
 reference electrode (bench)
        |
  nitride ISFET   NIT_D <---- A2 <---- node A <---- Is1 20 uA <--- VDDA
        |                                |
        |                              Rset 20 kOhm (rppd)
        +-------- NIT_S -----------------+----> A1 ----> VN --+
                                         |                    |  vi_conv, 50 uS
                                       Is2 55 uA --> VSS      +--> IOUT -> 1.5 V
  oxide ISFET     OXI_D, OXI_S    identical channel -> VO ----+
  bias_gen: flat family -> Is1, Is2; constant-gm family -> A1, A2, vi_conv; bias_ok
  PD -> pd_switch -> VDDS;  CLK, RST_N, PD, bias_ok -> seq -> level_shift x2 -> enables; READY
  CAL, SIGN, TRIM_IN -> seq -> trim_shift -> trim_dac in each channel; TRIM_OUT, CAL_FAIL
```

## 1 Results

The datasheet is `doc/datasheet.rst`, which `make datasheet` generates from
the sign-off runs and those of `make whole`, with every figure's source and run. The table below gives
each row of the specification as the clean-clone CI run of the revision
before the start-up trim left it (the trim's own figures follow the
table): `signoff run signoff/amiph.toml`, whole, made by `.ci/run` on 8
cores. In that run the two channels are the drawn core
(`layout/core.tcl`), extracted with its wiring capacitance, every other
analog block is its transistor-level xschem schematic, and the sequencer
is its routed sg13g2_stdcell netlist in transistors. The model row comes
from the real-number model against those transistors, the logic row from
the RTL and the model, and the flow rows from the routed sequencer.

Since that run the benches simulate the drawn core from `make core_sim`:
Magic's flat extraction with its wiring capacitance, as the sign-off run
makes it, with each group of parallel fingers written as one device of
m fingers and the shorted dummies left out (`scripts/merge_fingers.tcl`,
`doc/notes/merged-fingers.md`). It is exact without mismatch (offset
within 2e-8 mV, sensitivity and trim step to six digits) and gives each device the same mismatch
distribution, and an offset sample takes 35 s instead of 85 s. The
sign-off run checks it against the schematic and Magic's capacitance
(`extracted` in `signoff/amiph.toml`); The core's own configuration (`signoff/core.toml`)
and the runs outside CI still simulate Magic's netlist finger by finger:
with the merged core, the top bench at ss_3v0_85C stopped 5.05 us in on a
time step too small, where the finger netlist runs on
(`doc/notes/merged-fingers.md`).

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| offset | 3 sigma within 6 mV | mean 0.015 mV, 3 sigma -2.68 to +2.71 mV, 100 samples | tt_3v3_27C | met |
| offset_stretch | 3 sigma within 3 mV | +2.71 mV on the finger netlist's 100 samples, +3.06 mV on the merged-finger core's | tt_3v3_27C | missed (stretch) |
| drift | within 2 mV | 0.00003 to 0.00023 mV | tt, ss_3v0_85C, ff_3v6_m20C | met |
| drift_mismatch | within 2 mV, every sample | -0.63 to +1.01 mV over 30 samples at each | tt, ss_3v0_85C, ff_3v6_m20C | met |
| gain | 0.99 to 1.01 | 0.99993 to 0.99995 | all four | met |
| linearity | at most 0.5 mV | 0.0014 mV at worst | all four | met |
| gm | 40 to 60 uS | 45.1 to 57.1 uS | all four | met |
| stability | at least 45 deg | 68.6 deg at worst of four loops | all four | met |
| startup | at most 5 us | 3.29 to 4.77 us | all four | met |
| wake | at most 50 us | 34.5 to 36.5 us | all four | met |
| wake_settled | within 1 mV | 0.0004 to 0.0763 mV | all four | met |
| wake_stretch | at most 20 us | 36.5 us | all four | missed (stretch) |
| supply_active | at most 0.8 mA | 0.6205 mA | tt_3v3_27C | met |
| supply_pd | at most 200 nA | not measured on this revision; 53.7 nA before the trim, whose six level shifters each draw a standing VDDA current in power-down | ff_3v6_m20C, 85 C | not measured |
| function_tt | 1.0 to 1.5 uA/pH | 1.2606 uA/pH | tt_3v3_27C | met |
| function | 1.0 to 1.5 uA/pH | 1.123 to 1.425 uA/pH | all four | met |
| model | within 2 % | +0.028 to +0.046 % (model against transistors) | all four | met |
| logic | no failure | 0 failures | RTL | met |
| flow_setup | slack at least 0 | 4.83 ns | slow and fast, 5 % derate | met (see below) |
| flow_hold | slack at least 0 | 0.153 ns | slow and fast, 5 % derate | met (see below) |
| flow_route | no violation | 0 | routed | met (see below) |

The project's own rows of the same run are met as well: Is2 at the rise
of bias_ok 0.966 to 1.119 of its final value (at least 0.9), the
power-down current 10 to 20 us after the entry 63.5 nA (at most 200 nA),
and the largest gate voltage of the power-down pull-ups and their drive
2.37 and 3.26 V (at most 3.3 V). In that run the flow bench stopped,
because the parallel `make test` handed its jobserver down to the stock
flow; with `flow/run.tcl` now clearing it, the same flow gives the slacks
above (`doc/notes/flow-parallel-make.md`), and the run of the final
revision is the one that CI makes. The core configuration of that run
missed the pull-up drive in its includes, and passed once it was added.
Every MOS device of every leaf netlist and of the extracted core lies
inside the kit's fitted model range (`make devices`).

No DC bench log of that run holds a transient operating point: every DC
operating point is found by Newton from a settled power-up
(`benches/equilibrium.ngs`), and a bench fails when it cannot be.

The drawn core is signed off on its own by `signoff run
signoff/core.toml` in the same CI run. It is DRC and LVS clean, and its
four follower loops, extracted, keep the phase margin that the datasheet
gives. The project's own measurement of LU.b and of the wide-line
spacings (`scripts/rules.tcl`) passes on the same GDS.

Four planted faults are caught in that run, each a patch in
`tests/faults/` applied to a copy. The Is2 master leg drawn at one
device leaves bias_ok low, so the bias bench prints no start-up time at
any corner and spec:startup fails, the degeneration
resistor of vi_conv drawn at half its length moves Gm (and the model's
IOUT per pH with it) and fails spec:gm, READY decoded from the wrong
state bit fails spec:logic, and one Is2 unit's source left open in the
drawn core fails LVS in the core's run. With the trim, two more are
planted: SIGN taken with the wrong polarity, which fails spec:logic, and
two trim bits of one channel swapped in its wiring, in the schematic and
the drawn core alike so that LVS still matches, which fails the trim step. The faults that need a simulation now rerun a
copy of their row at the typical corner alone (startup_tt, gm_tt,
trim_step_tt), to save CI time.

The supply faults (VDDD absent, VDDA absent, dips to 2.0 and 1.5 V with
the clock stopped, and a 3.6 to 3.0 V step) are run outside CI by `make
order`, one slow VDDA fall by `make slew`, and the crossing corners by
`make crossings`; their results are in `doc/order.rst` and
`doc/crossings.rst`, from the revision before every device was brought
inside the model range. The ends of the CLK range were run by `make
clock` on the revision before the start-up trim and have not been
repeated on this one (`doc/clock.rst`). With the clock stopped in READY, a dip clears READY
within half a microsecond and READY returns only after a whole new
sequence. IOUT holds 1 mV while READY is high only for VDDA falls of at
most 0.05 V/us, which the datasheet states (0.60 and 0.71 mV at the
slow cold and fast hot corners, schematic with the core extracted).

The start-up trim (section 6 of the datasheet) adds its own rows, run in
CI: trim_residual (the offset left by the search on the 100 offset
samples), trim_search, trim_drift and trim_drift_search (the drift after
the search at 27 C at the three drift corners; the 30 mismatch samples at
each run without the search, as `signoff/pending` says), trim_step (every
code step at tt_3v3_27C, ss_3v0_85C and ff_3v6_m20C) and trim_step_carry
(the step into the sign bit on each offset sample). The DC benches reach
each code of the word by a dc sweep from T = 0 through the codes between
(`benches/trim_word.ngs`, `doc/notes/trim-dac.md`). In the clean-clone
CI run of this revision (commit 5400a10, `.ci/run`, the core extracted
and every other block its schematic, with mismatch on the samples), the
100 offset samples at
tt_3v3_27C went from 3 sigma +2.73 mV untrimmed (offset and
offset_stretch met) to -0.324 mV trimmed (trim_residual met, search
accepted on all 100), with steps of 0.221 to 0.287 mV into the sign bit;
the trim bench gave code steps of 0.236 to 0.263 mV over tt_3v3_27C,
ss_3v0_85C and ff_3v6_m20C; the drift after the search was -0.018 to
-0.024 mV at the three drift corners, and the 90 drift samples without
the search at most 0.866 mV (drift_mismatch met).

With the trim the sequencer grew to 2930 transistors, and a whole-circuit
transient, clocked through a wake-up, now takes about two hours a run
(`doc/notes/whole-circuit-time.md`). The top bench at the four corners,
the typical sweep (with TRIM_IN = +31, where the top bench runs -32) and
the power-down bench therefore run outside CI by `make whole`
(`runs/whole.toml`). The locked rows that they measure (wake,
wake_settled, function, function_tt, supply_active, supply_pd) are not
measured by the CI run and stand in `signoff/pending` with their figures
from the revision before the trim, which the table above gives; `make
whole` has not been run in full on this revision. Its top bench, run
outside CI on the merged core before that was found (`signoff sim
runs/whole.toml top`, build/signoff/wt_CORNER, 58 to 83 minutes), meets wake, wake_settled,
function and supply_active at tt_3v3_27C (34.51 us, 0.0078 mV,
1.2619 uA/pH, 0.6397 mA), at ss_3v0_m20C (35.51 us, 0.0631 mV,
1.1533 uA/pH, 0.4887 mA) and at ff_3v6_m20C (34.51 us, 0.0022 mV,
1.4249 uA/pH, 0.6654 mA); at ss_3v0_85C it stopped 5.05 us in. The trim also makes
the start-up row miss at the slow corners (5.25 us at ss_3v0_m20C), and
the model bench's readout deck loses Newton at ss_3v0_85C, so the model
row is not measured there. All of these stay in `signoff/pending`, and
the verdict is SIGNOFF OPEN.

In the clean-clone CI run of commit 8193bff (`.ci/run`, the core from
`make core_sim`), the 100 offset samples gave 3 sigma -2.83 to +3.06 mV
untrimmed (offset met, offset_stretch missed by draws of the same
distribution, as `signoff/pending` explains) and -0.324 mV after the
search, with steps of 0.217 to 0.293 mV into the upper bits; the trim
bench gave code steps of 0.236 to 0.263 mV, and the 90 drift samples
moved at most 0.807 mV.

The same run measures the readout's noise, its rejection of the common
mode and of VDDA, and its output compliance at the four corners
(`benches/noise.sp`, `cmrr.sp`, `psrr.sp` and `compliance.sp`, rows of
`signoff/amiph.toml`), each referred to the differential threshold. The
noise from 0.1 to 100 Hz is 9.2 to 15.6 uV rms with the bench sensors'
own noise left out (at most 25). The common-mode rejection is at least
109.9 dB on the 30 drift samples at typical (at least 70); on the
nominal circuit it reads 198 to 214 dB, which only shows that its halves
are identical. The supply rejection is 118 to 122 dB at DC and 90.9 to
93.1 dB at 1 kHz (at least 60), and 47 to 51 dB at 100 kHz. Moving the
virtual ground from 1.3 to 1.7 V moves the output by at most 0.0004 mV
(within 0.1). The readout's VDDA current at DC is 0.640 mA at typical
(supply_dc, at most 0.8 mA as the specification gives it there) and at
most 0.867 mA over -20 to 85 C, at the fast corner with 3.6 V and 85 C
(supply_range, the project's own bound of 1 mA). These sections are in
the datasheet's template; the generated datasheet waits for `make whole`.

Rows not met, each with its best figure and its recorded attempts, are
listed in `signoff/pending`, which CI prints.

## 2 Set-up

Two commands do all the set-up and work on a fresh machine:

```
make        # netlists, sequencer synthesis and its routed netlist from the stock flow, the drawn core's GDS and its merged extraction
make test   # the whole of CI: own tests, rule checks, signoff run on both configurations, device range check
```

`.ci/run` installs what it uses (Debian's gnuplot-nox, tcl and patch) and
runs both. The whole-circuit transients run outside CI (`make whole`,
about two hours a run on eight cores side by side), and the plots and the
datasheet read them, so they are made by `make plots datasheet` after
`make whole`. CI's time is in `doc/cpu_time.rst` and in the ci_time row
of `signoff/pending`.

## 3 Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS means signed off |
| ngspice 45 | every bench, with the kit's PSP and r3_cmc OSDI models |
| xschem | leaf-cell schematics and their netlists |
| Magic | the drawn core, from `layout/core.tcl` with the kit's device generators |
| KLayout | the EXTBlock layer over the rppd units, the layout picture, and `scripts/rules.tcl` |
| Yosys (read_slang) | the sequencer, to sg13g2_stdcell |
| OpenROAD flow scripts | the sequencer placed and routed for ihp-sg13g2 (`flow/`), timed at its slow and fast corners |
| Icarus Verilog | the real-number model, the logic bench, the reset test and the sequencer's READY-clear bench |
| Verilator | lint of `rtl/` and of the model |
| tclsh | scripts, command benches and the project's own tests |
| gnuplot | the datasheet's plots |

The kit is IHP SG13G2 in `$PDK_ROOT/ihp-sg13g2`. Only a run of
`signoff run` that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means
every failure is on the pending list.

## 4 Cells and ports

The macro's ports are those of `spice/amiph.sp`.

| Port | Direction | Domain | Function |
|---|---|---|---|
| VDDA | supply | 3.0 to 3.6 V | analog supply |
| VDDD | supply | 1.08 to 1.32 V | logic supply, switched to VDDS inside |
| VSS | ground | | ground and substrate |
| NIT_D, NIT_S | analog | VDDA | nitride sensor drain (driven by A2) and source |
| OXI_D, OXI_S | analog | VDDA | oxide sensor drain and source |
| IOUT | analog out | VDDA | output current into a 1.5 V virtual ground, rising with pH |
| CLK | in | VDDD | sequencer clock, 0.8 to 1.25 MHz, may stop once READY is high |
| RST_N | in | VDDD | asynchronous reset, active low |
| PD | in | VDDD | power-down request, active high |
| READY | out | VDDD | output valid, low in power-down |
| CAL | in | VDDD | high at the PD release for a calibrating wake-up |
| SIGN | in | VDDD | high while the converter's averaged IOUT lies above its zero |
| TRIM_IN0 to TRIM_IN5 | in | VDDD | trim word applied with CAL low, two's complement, bit 5 the sign |
| TRIM_OUT0 to TRIM_OUT5 | out | VDDD | trim word in use, low in power-down |
| CAL_FAIL | out | VDDD | search rejected and TRIM_IN applied, low in power-down |

The virtual ground on IOUT must not be driven while VDDA is absent, because
the output PMOS drain would forward-bias into VDDA.

The leaf cells have the following ports. Enables come in pairs (EN, ENB) from
`level_shift`, swinging from VSS to VDDL, one diode below VDDA.

| Cell | Ports | Function |
|---|---|---|
| bias_gen | VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4 IBVI BIAS_OKB PULLUP_GATE | beta multiplier with start-up, flat family for the Is1 and Is2 gate lines, constant-gm sinks of 5 uA (followers) and 10 uA (vi_conv), open-drain bias_ok once an Is2 replica carries 90 % of its current |
| vds_source | VDDA VP1 VP1C A S VSS | cascode PMOS Is1 of 20 uA and Rset of 20 kOhm rppd; VSS is the resistors' substrate |
| sink_is2 | S VN2 VN2C VSS | low-voltage cascode NMOS Is2 of 55 uA |
| follower_amp | VDDA VSS EN ENB IB INP INN OUT PULLUP_GATE | A2, two-stage follower with a 120 uA output stage for the sensor drain |
| follower_buf | VDDA VSS EN ENB IB INP INN OUT PULLUP_GATE | A1, the same input stage with a 50 uA output stage |
| vi_conv | VDDA VSS EN ENB IB INP INN IOUT PULLUP_GATE | degenerated PMOS pair, IOUT = Gm (INP - INN), Gm 50 uS |
| pd_drive | VDDA VSS EN ENB PULLUP_GATE | gate of the power-down pull-ups of every PMOS gate line, from VDDA down to a clamped low level, so no gate sees more than 3.3 V |
| level_shift | VDDA VDDS VSS IN EN ENB | latch-free VDDS to VDDA shifter, disabled while IN is low or VDDS absent |
| pd_switch | VDDD VDDS VSS PD READY POR_N BIAS_OKB | VDDS header, READY clamp, power-on clear, bias_ok pull-up |
| trim_dac | VDDA VSS VN2 VN2C A S B0 B1 B2 B3 B4 B5 B6 PULLUP_GATE | trim current of 64 unit cells on the Is2 gate line, switched at the low side by B0 to B5 (1 to 32 units) and B6 (one unit), split 20 : 55 into node A and out of the source |
| trim_shift | VDDA VDDS VSS T0 to T5 U0 to U5 UB0 to UB5 | six level shifters from the two's complement word T to the offset-binary code U = T + 32 and its complement |
| out_clamp | VSS PD Q0 to Q6 | clamps of TRIM_OUT and CAL_FAIL, low in power-down |
| core | VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4 NIT_D NIT_FB NIT_S OXI_D OXI_FB OXI_S VN VN_FB VO VO_FB PULLUP_GATE U0 to U5 UB0 to UB5 | both channels, drawn as one common-centroid cell; the FB ports are the followers' inverting inputs, which the level above ties to the pin that each loop must hold; the nitride channel's trim takes U, the oxide channel's UB and one fixed unit |
| seq | clk rst_n pd por_n bias_ok_n cal sign trim_in_0 to trim_in_5 bias_en fol_en ready trim_0 to trim_5 trim_out_0 to trim_out_5 cal_fail VDD VSS | wake-up sequencer, the routed sg13g2_stdcell netlist written by `scripts/routed_seq.tcl` from the flow's result, with each net's capacitance from OpenRCX |

The sequencer moves through OFF, BIAS (bias_en), SETTLE (fol_en) and READY.
PD high, RST_N low or POR_N low clears it. The PD release and bias_ok each
pass a two-flop synchroniser. BIAS lasts at least four cycles and ends once
bias_ok is high, and SETTLE lasts 26 cycles, 1.5 times the slowest settling
(17.3 us at ss_3v0_85C). A fall of bias_ok in SETTLE or READY clears READY
at once, without a clock edge, and sends the sequence back to OFF, so the
clock may stop once READY is high. With the 1 MHz clock READY follows the
PD release by 34.5 us. The CLK range, 0.8 to 1.25 MHz, comes from top runs
at both ends at ss_3v0_85C (`make clock`, `doc/clock.rst`).

With CAL high at the PD release the sequencer follows the wake-up with a
successive-approximation search of the trim word on SIGN, seven steps of
20 cycles, and READY rises about 175 us after the release with TRIM_OUT
showing the word found, or with CAL_FAIL high and TRIM_IN applied when
SIGN does not change across the final pair. Section 6 of the datasheet
describes the trim and what SIGN must be; `make cal` runs one calibrating
wake-up of the whole circuit at two corners (`doc/cal.rst`).

bias_ok falls whenever VDDA is too low for the channels to hold IOUT
within 1 mV. A comparator in bias_gen sets (VDDA - Vsg) across 1.56 MOhm of
rppd against a 1.1 uA current of the flat family and trips at 2.33 to
2.50 V over the corners, between the readout's own limit near 2.0 V and
the 3.0 V bottom of the range (`doc/notes/bias_gen-headroom-detector.md`).
The line is active low, so an absent VDDA reads as not ready.

The real-number model `model/amiph.sv` has the macro's pins, with IOUT,
the supplies and the sensor sources as reals, and runs `rtl/seq.sv`
itself for its wake-up. The `model` bench writes its parameters at each
corner from simulations of the bias generator, the extracted core and the
V-I converter, and compares its IOUT per pH with the same transistors'.
Section 6 of the datasheet gives its equation and use.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: bias_gen, vds_source, sink_is2, trim_dac, follower_amp (A2), follower_buf (A1), vi_conv, level_shift, pd_switch, pd_drive, out_clamp |
| `spice/` | channel, core (two channels, the drawn cell's schematic), trim_shift, amiph |
| `layout/` | `core.tcl`, the Magic script of the common-centroid core, and its KLayout helpers |
| `rtl/` | the wake-up sequencer `seq` |
| `model/` | the real-number model `amiph.sv`, the sensor model `isfet.sv` and the model bench's Icarus testbench |
| `flow/` | the stock OpenROAD flow's configuration and constraints for `seq`, and `run.tcl`, which runs and times it |
| `benches/` | one ngspice deck per bench, the sensor fixture `isfet.sp`, the DC fixture `readout.sp`, and the command benches `model.tcl` and `logic.tcl` with their decks and testbenches |
| `scripts/` | sequencer synthesis and its SPICE writer, the merge of the extracted core's parallel fingers, the datasheet generator and plots, the project's measurement of LU.b and the wide-line spacings, and the device range check |
| `signoff/` | configurations of the macro and of the drawn core, the locked limits and the pending list |
| `runs/` | configurations run outside CI: the whole-circuit transients, the crossing corners, the supply faults, the ends of the CLK range and the calibrating wake-up |
| `tests/` | tests of the benches' own measurements, with stand-in circuits in `tests/cases/`, the sequencer bench, the rule tests and the planted faults in `tests/faults/` |
| `doc/` | datasheet (`datasheet.rst`, generated from `datasheet.rst.in` by `make datasheet`), design review, CPU time, offset shares, crossings, supply faults, design notes, plots |
