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

RESULTS_TABLE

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

## 4 Layout of the repository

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
