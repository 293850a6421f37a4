# level_shift: VDDL under 2.3 V when active at slow and cold

## Figure
VDDL, the shifter's internal rail one PMOS diode (MRAIL) below VDDA, was 2.03 V with the enable
active at ss_3v0_m20C against 2.3 V planned. With the enable off it was 2.55 V at the same corner.
The largest enable-line voltage was 2.99 V in the top bench at ff_3v6_m20C and 3.05 V in the
powerdown bench at ff_3v6_m20C, 85 C, against 3.3 V.

## Cause
MRAIL (1.5/10 um) carries the bleed stack's current and, while the enable is active, the current of
the pull-up chain into the pulled-down node X. At ss_3v0_m20C that is about 118 nA, and there a
1.5/10 um diode drops 0.95 V at 100 nA, so most of the loss comes from MRAIL's small W/L at the
active current. In power-down only the bleed current flows, 11 nA at ff, 3.6 V, 85 C, where the same
diode drops 0.55 V. That drop sets the largest enable-line voltage, so any change that lowers the
active drop must leave at least 0.3 V in power-down at fast and hot.

## Attempts
Static operating points of the shifter alone (enable active and off, VDDS present) in
`build/lsvddl/` give VDDL. The enable-line figures come from the top bench at ff_3v6_m20C and the
powerdown bench at ff_3v6_m20C, 85 C, run by `signoff sim` on a configuration that takes the
attempt's netlist.

| Attempt | Change | VDDL active, ss_3v0_m20C | hv_gate_max_v, top ff_3v6_m20C | hv_gate_max_v, powerdown ff, 85 C |
|---|---|---|---|---|
| before | MRAIL 1.5/10 um, pull-up chain 8 x 0.3/10 um | 2.03 V | 2.99 V | 3.05 V |
| 1 | MRAIL 10/1 um | 2.299 V | 3.153 V | 3.262 V |
| 2 (kept) | MRAIL 10/1 um, pull-up chain 8 x 0.3/20 um | 2.324 V | 3.138 V | 3.262 V |

The wider and shorter MRAIL lowers the drop at every current by about 0.25 V, which alone leaves
VDDL 1 mV short at ss_3v0_m20C. Halving the pull-up current raises the active VDDL by another
25 mV and leaves power-down, where the chain carries no current, unchanged. A shorter bleed stack
(three devices) was tried in the static deck as well, and it raised the power-down current at ff,
85 C to 150 nA per shifter, so it was not carried on. The margins are small, 24 mV on VDDL and
38 mV on the enable lines, and they are corner figures without mismatch.

The bleed current grows with the power-down VDDL, so the macro's power-down current at ff_3v6_m20C,
85 C went from 67.1 nA in the last CI run to 82.6 nA.

With attempt 2 alone, the old bias_gen still in place, the top bench ran at tt_3v3_27C,
ss_3v0_m20C and ff_3v6_m20C with every row met (wake 34.5 us, active current 0.656 mA at tt), and
stopped at ss_3v0_85C 5.05 us into the run with ngspice's "timestep too small" on READY. The same
bench at that corner with the reduced bias_gen of `bias_gen-current-budget.md` runs to its end with
every row met. The stop was not looked into further.

With attempt 2 and the reduced bias_gen in place, `signoff sim` of `signoff/amiph.toml` gives:

| Corner | hv_gate_max_v, top | wake_us | hv_gate_max_v, powerdown at 85 C | pd_na | gm_us (vi) |
|---|---|---|---|---|---|
| tt_3v3_27C  | 2.877 | 34.51 | 2.988 | 27.7 | 50.6 |
| ss_3v0_85C  | 2.637 | 34.51 | 2.723 | 9.6  | 45.1 |
| ss_3v0_m20C | 2.445 | 34.51 | 2.723 | 9.6  | 46.2 |
| ff_3v6_m20C | 3.138 | 34.51 | 3.262 | 81.9 | 57.1 |

The powerdown bench runs every corner at 85 C. The power-up glitch of `level_shift-powerup-glitch.md`
was not measured again with the weaker pull-up.

## Runs
Static decks `build/lsvddl/d_<attempt>_<corner>.sp` (`run.sh`), and `signoff sim` of the
configurations `build/lsvddl/a1/ls_a1.toml` and `a2/ls_a2.toml` (benches top and powerdown) at
ff_3v6_m20C, the powerdown bench with `--at temp=85`; the benches top, powerdown, vi and bias of
`signoff/amiph.toml` at the four corners into `build/signoff/plan_<bench>_<corner>`.
