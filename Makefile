# ============================================================================
# Makefile    amiph netlists, typical sweep and CI
# ============================================================================
SHELL    := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS    := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists
all: netlists

netlists: $(NETLISTS)

# xschem wants its own folder under HOME, and memory undo for parallel runs
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	    -o $(CURDIR)/build/xschem -N $*.spice $<
	@test -s $@

# ----------------------------------------------------------------------------
# Sequencer
# ----------------------------------------------------------------------------
.PHONY: seq
netlists: build/seq/seq.spice
seq: build/seq/seq.spice

build/seq/seq.spice: rtl/seq.sv scripts/synth_seq.tcl scripts/spice_netlist.tcl
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl
	@test -s $@

# ----------------------------------------------------------------------------
# Sequencer through ORFS, routed netlist with extracted wire loads
# ----------------------------------------------------------------------------
.PHONY: flow
netlists: build/flow/seq.spice
flow: build/flow/seq.spice

build/flow/seq.spice: rtl/seq.sv $(wildcard flow/*) scripts/routed_seq.tcl scripts/spice_netlist.tcl
	TMPDIR=/tmp tclsh flow/run.tcl build/flow
	tclsh scripts/routed_seq.tcl build/flow
	@test -s $@

# ----------------------------------------------------------------------------
# Core schematic for LVS, one file with its leaf cells
# ----------------------------------------------------------------------------
CORE_LEAVES := vds_source sink_is2 trim_dac follower_amp follower_buf
netlists: build/core/core.spice

build/core/core.spice: $(CORE_LEAVES:%=build/xschem/%.spice) spice/channel.sp spice/core.sp
	@mkdir -p build/core
	cat $^ | grep -v '^\.include' > $@

# ----------------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------------
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
.PHONY: layout picture
all: layout
layout: build/layout/core.gds
picture: doc/layout.png

# Magic writes no EXTBlock over its rppd resistors; extblock.py adds it
build/layout/core.gds: layout/core.tcl layout/extblock.py
	rm -f build/layout/core_magic.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/core.tcl < /dev/null
	klayout -zz -r layout/extblock.py -rd source=build/layout/core_magic.gds -rd target=$@
	@test -s $@

# the core as simulated: the sign-off run's extraction of the drawn core
# (signoff extract, which fails on a layout that does not match the
# schematic) with its parallel fingers merged (doc/notes/merged-fingers.md)
.PHONY: core_sim
all: core_sim
core_sim: build/layout/core_sim.spice

build/layout/core_sim.spice: build/layout/core.gds build/core/core.spice \
                             signoff/core.toml scripts/merge_fingers.tcl
	rm -f build/extracted/core.spice
	signoff extract signoff/core.toml core
	tclsh scripts/merge_fingers.tcl build/extracted/core.spice build/core/core.spice $@

doc/layout.png: build/layout/core.gds layout/picture.py
	klayout -zz -r layout/picture.py -rd source=$< -rd target=$@
	@test -s $@

# ----------------------------------------------------------------------------
# Typical sweep, plotted from the sign-off run's log
# ----------------------------------------------------------------------------
SWEEP_LOG := build/signoff/whole/spec/sweep/tt_3v3_27C/run.log
.PHONY: plots sweep datasheet
plots:
	tclsh scripts/plot_sweep.tcl $(SWEEP_LOG) doc/sweep.png

# the sweep alone, while working
sweep: netlists
	signoff sim runs/whole.toml sweep --corner tt_3v3_27C | tee build/sweep.txt
	tclsh scripts/plot_sweep.tcl build/signoff/whole.sim.sweep/spec/sweep/tt_3v3_27C/run.log doc/sweep.png

# ----------------------------------------------------------------------------
# Datasheet, its tables and plots from the sign-off runs and make whole
# ----------------------------------------------------------------------------
RUNS := amiph=build/signoff/amiph core=build/signoff/core whole=build/signoff/whole

datasheet:
	tclsh scripts/plot_datasheet.tcl build/signoff/amiph build/signoff/whole doc
	tclsh scripts/datasheet.tcl doc/datasheet.rst.in doc/datasheet.rst $(RUNS)

# ----------------------------------------------------------------------------
# Runs outside CI, recorded in doc/
# ----------------------------------------------------------------------------
.PHONY: crossings order slew clock cal whole
# the whole-circuit transients: top at four corners, the typical sweep and
# power-down, about two hours a run with the trim sequencer, eight cores
whole: netlists layout
	@mkdir -p build
	@set -o pipefail; signoff run runs/whole.toml | tee build/whole.txt

crossings: netlists layout
	@mkdir -p build
	@set -o pipefail; signoff run runs/crossings.toml | tee build/crossings.txt

# about 95 minutes of ngspice at each of its two corners
order: netlists layout
	@mkdir -p build
	@set -o pipefail; signoff run runs/order.toml | tee build/order.txt

# about half an hour of ngspice at each of the same two corners (31 minutes for both)
slew: netlists layout
	@mkdir -p build
	@set -o pipefail; signoff run runs/slew.toml | tee build/slew.txt

# top at both ends of the CLK range at ss_3v0_85C, about 20 minutes each
clock: netlists layout
	@mkdir -p build
	@set -o pipefail; signoff run runs/clock.toml | tee build/clock.txt

# calibrating wake-up, over an hour of ngspice at each of its two corners
cal: netlists layout
	@mkdir -p build
	@set -o pipefail; signoff run runs/cal.toml | tee build/cal.txt

# ----------------------------------------------------------------------------
# CI
# ----------------------------------------------------------------------------
.PHONY: test check rules signoff signoff_amiph signoff_core devices
# The tests, the rule checks and both sign-off runs go side by side; the
# device check reads the sign-off runs afterwards. The plots and the
# datasheet also read the whole-circuit runs of make whole, which stay out
# of CI (runs/whole.toml), so they are made by make plots datasheet after it.
test: netlists layout core_sim
	$(MAKE) -j4 check rules signoff
	$(MAKE) devices

check: netlists
	tclsh tests/run.tcl
	tclsh tests/rules.tcl

# every leaf netlist and the core as extracted by the sign-off run
devices: netlists
	tclsh scripts/device_range.tcl $(NETLISTS) build/signoff/amiph/netlists/core.spice

rules: layout
	tclsh scripts/rules.tcl build/layout/core.gds core

signoff_amiph: netlists layout core_sim
	@set -o pipefail; signoff run signoff/amiph.toml | tee build/signoff.txt

signoff_core: netlists layout
	@set -o pipefail; signoff run signoff/core.toml | tee build/signoff_core.txt

signoff: signoff_amiph signoff_core
	@echo "== signoff/pending"; cat signoff/pending
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'
	@tail -n 1 build/signoff_core.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'
