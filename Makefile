# HOHLO build and checks

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all wake sequencer test
all: wake

# Build the sequencer views
sequencer: build/seq/hohlo_seq.spice build/seq/hohlo_seq.vvp

build/seq/hohlo_seq.spice: rtl/hohlo_seq.sv scripts/synth_seq.tcl
	mkdir -p build/seq
	TMPDIR=/tmp yosys -q -c scripts/synth_seq.tcl

build/seq/hohlo_seq.vvp: rtl/hohlo_seq.sv
	mkdir -p build/seq
	iverilog -g2012 -o $@ rtl/hohlo_seq.sv

# Run the whole-circuit wake bench at tt
wake: sequencer
	signoff sim signoff/hohlo.toml wake --corner tt

# Run the tests and the whole sign-off
test: sequencer
	tclsh tests/meas.test
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done
