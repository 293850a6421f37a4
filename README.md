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
```

## 1 Results

The table below gives each row of the specification as the runs of this
revision left it. Every figure comes from the schematic (transistor-level
xschem cells with estimated wire loads); nothing is drawn or modelled yet.
The run is the bench of `signoff/amiph.toml` at the corner given, through
`signoff run` or `signoff sim`.

| Row | Limit | Figure | Corner | Status |
|---|---|---|---|---|
| offset | 3 sigma within 6 mV | 15 of 100 samples stop in the operating point; the other 85 give mean 0.32 mV, sigma 5.3 mV, with one sample at 46.6 mV (84 samples: -0.23 mV, 1.71 mV) | tt_3v3_27C | not judged |
| drift | within 2 mV | 0.0022 mV at worst | ss_3v0_85C | met |
| drift_mismatch | within 2 mV, every sample | -4.43 mV at worst, 27 of 30 samples ran | ss_3v0_85C | not met |
| gain | 0.99 to 1.01 | 0.99993 (tt, ss_3v0_85C, ff); 0.988 | ss_3v0_m20C | not met |
| linearity | at most 0.5 mV | 0.0012 mV (tt, ff); 15.9 mV | ss_3v0_m20C | not met |
| gm | 40 to 60 uS | 45.1 to 57.1 uS | all four | met |
| stability | at least 45 deg | 69.7 deg at worst | ff_3v6_m20C | met |
| startup | at most 5 us | 2.04 us at worst | ss_3v0_85C | met |
| wake | at most 50 us | 38.51 us at worst | ss_3v0_m20C | met |
| wake_settled | within 1 mV | 0.0032 mV at worst | ss_3v0_85C | met |
| supply_active | at most 0.8 mA | 0.636 mA (VDDA 0.635 mA, VDDD 0.16 uA) | tt_3v3_27C | met |
| supply_pd | at most 200 nA | 76.5 nA (VDDA 75.3 nA, VDDD 1.3 nA) | ff_3v6_m20C, 85 C | met |
| function_tt | 1.0 to 1.5 uA/pH | 1.260 uA/pH | tt_3v3_27C | met |
| function | 1.0 to 1.5 uA/pH | 1.126 to 1.424 uA/pH | ss_3v0_85C, ff_3v6_m20C | met |
| model, logic, flow | | not built | | open |

All figures are from the schematic, in the `signoff run signoff/amiph.toml`
of this revision that `.ci/run` made on a clean clone. Further figures of
the same run:
the Is2 knee is 0.19 to 0.23 V with 0.39 V or more of margin at pH 10.01
(channel bench), IOUT at zero input is at most 0.0019 mV input-referred at
VDDA 3.0 and 3.6 V (vi bench), both sources sit at 0.804 V at pH 7 with the
reference from the sensor equation (top bench), and the largest enable-line
voltage is 2.71 V active at tt_3v3_27C, 3.00 V active at ff_3v6_m20C and
3.05 V in power-down at
ff_3v6_m20C, 85 C (top and powerdown benches). The typical sweep of IOUT
against pH is `doc/sweep.png`, written by `make`.

Rows not met, and every part of the specification that is not built yet,
are listed in `signoff/pending`, which CI prints.

## 2 Set-up

Two commands do all the set-up and work on a fresh machine:

```
make        # netlists, sequencer synthesis, typical sweep, doc/sweep.png
make test   # the whole of CI: own tests, then signoff run, whole
```

`.ci/run` installs what it uses (Debian's gnuplot-nox and tcl) and runs both.

## 3 Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only its last line SIGNOFF PASS means signed off |
| ngspice 45 | every bench, with the kit's PSP and r3_cmc OSDI models |
| xschem | leaf-cell schematics and their netlists |
| Yosys (read_slang) | the sequencer, to sg13g2_stdcell |
| tclsh | scripts and the project's own tests |
| gnuplot | the sweep plot |

The kit is IHP SG13G2 in `$PDK_ROOT/ihp-sg13g2`. Only a run of
`signoff run signoff/amiph.toml` that ends in SIGNOFF PASS is signed off;
SIGNOFF OPEN means every failure is on the pending list.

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
| CLK | in | VDDD | 1 MHz sequencer clock, may stop once READY is high |
| RST_N | in | VDDD | asynchronous reset, active low |
| PD | in | VDDD | power-down request, active high |
| READY | out | VDDD | output valid, low in power-down |

The virtual ground on IOUT must not be driven while VDDA is absent, because
the output PMOS drain would forward-bias into VDDA.

The leaf cells have the following ports. Enables come in pairs (EN, ENB) from
`level_shift`, swinging from VSS to VDDL, one diode below VDDA.

| Cell | Ports | Function |
|---|---|---|
| bias_gen | VDDA VSS EN ENB VP1 VP1C VN2 VN2C IBF1 IBF2 IBF3 IBF4 IBVI BIAS_OKB | beta multiplier with start-up, flat family for the Is1 and Is2 gate lines, constant-gm sinks of 5 uA (followers) and 10 uA (vi_conv), open-drain bias_ok |
| vds_source | VDDA VP1 VP1C A S VSS | cascode PMOS Is1 of 20 uA and Rset of 20 kOhm rppd; VSS is the resistors' substrate |
| sink_is2 | S VN2 VN2C VSS | low-voltage cascode NMOS Is2 of 55 uA |
| follower_amp | VDDA VSS EN ENB IB INP INN OUT | A2, two-stage follower with a 120 uA output stage for the sensor drain |
| follower_buf | VDDA VSS EN ENB IB INP INN OUT | A1, the same input stage with a 50 uA output stage |
| vi_conv | VDDA VSS EN ENB IB INP INN IOUT | degenerated PMOS pair, IOUT = Gm (INP - INN), Gm 50 uS |
| level_shift | VDDA VDDS VSS IN EN ENB | latch-free VDDS to VDDA shifter, disabled while IN is low or VDDS absent |
| pd_switch | VDDD VDDS VSS PD READY POR_N BIAS_OKB | VDDS header, READY clamp, power-on clear, bias_ok pull-up |
| seq | clk rst_n pd por_n bias_ok_n bias_en fol_en ready VDD VSS | wake-up sequencer, sg13g2_stdcell netlist generated by `scripts/synth_seq.tcl` |

The sequencer moves through OFF, BIAS (bias_en), SETTLE (fol_en) and READY.
PD high, RST_N low or POR_N low clears it. The PD release and bias_ok each
pass a two-flop synchroniser. BIAS lasts at least four cycles and ends once
bias_ok is high, SETTLE lasts thirty cycles, and a fall of bias_ok in SETTLE
or READY restarts the sequence from OFF. With the 1 MHz clock READY follows
the PD release by about 39 us.

## 5 Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: bias_gen, vds_source, sink_is2, follower_amp (A2), follower_buf (A1), vi_conv, level_shift, pd_switch |
| `spice/` | channel, core (two channels, the future drawn cell), amiph |
| `rtl/` | the wake-up sequencer `seq` |
| `benches/` | one ngspice deck per bench, the sensor fixture `isfet.sp` and the DC fixture `readout.sp` |
| `scripts/` | sequencer synthesis and the sweep plot |
| `signoff/` | configuration, the locked limits and the pending list |
| `tests/` | tests of the benches' own measurements, with stand-in circuits in `tests/cases/` |
| `doc/` | design review, CPU time, design notes, plots |
