# Extracted core: one device for each group of parallel fingers

## Figure
Magic extracts the drawn core finger by finger: 2178 MOS instances, 464
of them dummies with all four terminals on one net. The kit's PSP103 is
evaluated once an instance at every Newton iteration, so the matrix load
took 4.5 of the 5.0 s of an operating point (24 iterations) in offset
sample 10 at tt_3v3_27C, and an offset sample took about 100 s alone and
150 s beside seven other runs. With the whole-circuit transients already
out of it, CI still ran out of its 120 minutes.

## Cause
Fingers of one device, and units of one array that share all four nets,
are separate instances in Magic's netlist, although they are in parallel
and identical but for their junction areas and perimeters.

## Fix
`make core_sim` takes the sign-off run's own extraction of the core
(`signoff extract signoff/core.toml core`: Magic's flat netlist with every
coupling capacitance, no wire resistance, nets named after the
schematic's) and `scripts/merge_fingers.tcl` writes each group of fingers
that share model, w, l and all four nets (drain and source in either
order) as one instance with m equal to their number. Each side's junction
area and perimeter are summed over the group and written as the mean a
finger, which PSP103 multiplies back by m. Shorted dummies are left out,
as LVS leaves them out; every capacitor and the 14 resistors of 1e15 Ohm
that tie the nets only capacitors reach are copied. `signoff/amiph.toml`
names the result as the core's `extracted` netlist, so the sign-off run
checks it against the schematic and its capacitance against Magic's.
The core's own configuration (`signoff/core.toml`, the follower loops)
and the runs outside CI keep the finger netlist.

`signoff extract` writes nothing for a layout that does not match the
schematic, and the sign-off run will not simulate a project netlist that
does not match. The planted trim fault therefore swaps the two bits in
the schematic and the drawn core alike (`tests/faults/trim_bits_swapped.patch`):
a wiring fault that LVS cannot see and only the trim step shows. Its
patched copy gives steps of -1.75 and +1.25 mV (seven and five steps) and
fails trim_step_tt (`build/signoff/f_trim2`, from a copy of the project).

A first version extracted the core with a Magic script of its own
(Magic's net names, such as a_8660_233280#); the bias and follower
benches read the nets xnit_a and xoxi_a by their schematic names, and
stopped on it (`build/signoff/m_bias_cold`), so it was replaced by the
sign-off run's extraction.

1714 fingers become 772 instances. The rest are the trim array's unit
cells, whose mirror and switch of each unit share an inner net of their
own.

Without mismatch the merge is exact: offset deck of sample 10, run with
the tt models (no mismatch), both netlists: offset 0.000706769 and
0.000706785 mV, sensitivity 50.5984 uS both, trim word -1 and carry step
0.249782 mV both, in 98.7 s and 37.7 s.

With mismatch the kit draws delvto and factuo once an instance, with a
sigma over sqrt(m w l): one draw for m fingers has the spread of the mean
of m draws, so the distribution of each device is the same. The draws
fall on other instances than before, so each sample differs from the
sample of the same number on the finger netlist (sample 10: 0.098 mV
before, 1.000 mV merged), while the distribution stays. The width and
length draws (3 nm) are one for the group instead of one a finger, a
spread larger by sqrt(m): for the widest group of the core (12 fingers of
7.5 um) 0.04 % of its current against 0.06 % from factuo and several mV of
threshold; the trim array's 0.96 um units are not merged.

## Runs
- Offset deck of sample 10 at tt_3v3_27C, alone: 85 s on the finger
  netlist, 35 s merged (scratch runs of the sign-off run's deck).
- `signoff sim signoff/amiph.toml offset --corner tt_3v3_27C --samples 6
  -j 6` (build/signoff/m_off): 46 to 52 s a sample with six at once;
  every search accepted, carry steps 0.237 to 0.272 mV.
- `signoff sim signoff/amiph.toml channel --corner tt_3v3_27C`
  (build/signoff/m_ch): gain 0.999935 and linearity 0.0011 mV, as on the
  finger netlist (0.99993 to 0.99994, 0.0009 to 0.0014 mV over the
  corners).

## Transients
Two power-up transients stopped on "Timestep too small" with the merged
core where the finger netlist runs on. The bias bench at ff_3v6_m20C
stopped 187 ns in, in CI (`doc/notes/bias-bench-step.md`, mended by a
5 ns step). The whole-circuit top bench at ss_3v0_85C stopped 5.05 us in
at the nitride sensor (`signoff sim runs/whole.toml top`,
build/signoff/wt_ss_3v0_85C); a copy with the shorted dummies kept
stopped at the same time, and the finger netlist ran past it to 8 us
(scratch copies in /tmp/tx). The two netlists are the same circuit, so
these are numerical, but they both fell on the merged side. `make whole`
therefore keeps the finger netlist, and the top runs at tt_3v3_27C and
ss_3v0_m20C that ran to the end on the merged core (73 and 83 minutes)
stand as figures of the same circuit.

