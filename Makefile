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

build/seq/seq.spice: rtl/seq.sv scripts/synth_seq.tcl
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl
	@test -s $@

# ----------------------------------------------------------------------------
# Typical sweep
# ----------------------------------------------------------------------------
.PHONY: sweep
all: sweep

sweep: netlists
	signoff sim signoff/amiph.toml sweep --corner tt_3v3_27C | tee build/sweep.txt
	tclsh scripts/plot_sweep.tcl build/signoff/amiph.sim.sweep/spec/sweep/tt_3v3_27C/run.log doc/sweep.png

# ----------------------------------------------------------------------------
# CI
# ----------------------------------------------------------------------------
.PHONY: test check signoff
test: netlists check signoff

check: netlists
	tclsh tests/run.tcl

signoff: netlists
	@set -o pipefail; signoff run signoff/amiph.toml | tee build/signoff.txt
	@echo "== signoff/pending"; cat signoff/pending
	@tail -n 1 build/signoff.txt | grep -Eq '^SIGNOFF (PASS|OPEN)'
