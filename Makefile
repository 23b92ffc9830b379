# HOHLO build and checks

SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all wake sequencer test crossings quad-mismatch divider-sweep layout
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
wake: sequencer layout
	signoff sim signoff/hohlo.toml wake --corner tt

# Run each block's shortest bench at the crossings of the range, outside CI
# CROSSING_BENCHES picks some benches, for example make crossings CROSSING_BENCHES='tune wake'
crossings: sequencer layout
	tclsh scripts/crossings.tcl $(CROSSING_BENCHES)
	tclsh scripts/tank_margin.tcl

# Run 300 quadrature mismatch samples at both slow corners, outside CI
quad-mismatch: sequencer layout
	mkdir -p build/mismatch
	for corner in ss_cold ss_cold_lowrc; do \
		signoff sim signoff/hohlo.toml quad --samples 300 --corner $$corner > build/mismatch/quad_$$corner.log 2>&1; \
		grep -E '^quad .*mismatch|^row quadrature_mismatch' build/mismatch/quad_$$corner.log || exit 1; \
	done

# Sweep the divider input at the two low-supply crossings, outside CI
# The configuration adds only the sweep bench to signoff/hohlo.toml and runs at
# its corners. Each corner's points and range are copied out of the run folder.
SWEEP_DIR := build/divider_sweep
SWEEP_CORNERS := ss_cold_lowrc ff_hot_low
SWEEP_CELLS := "bias", "header", "buffer", "lo_core", "sky130_fd_sc_hd__inv_2", "sky130_fd_sc_hd__inv_8", "sky130_fd_sc_hd__buf_2", "sky130_fd_sc_hd__buf_4"

divider-sweep: sequencer layout
	mkdir -p $(SWEEP_DIR)
	printf '%s\n' '# Written by the divider-sweep target of the Makefile' \
	    'include = "signoff/hohlo.toml"' '' '[[bench]]' 'name = "divider_sweep"' \
	    'command = "tclsh scripts/divider_sweep.tcl"' 'cell = [$(SWEEP_CELLS)]' > $(SWEEP_DIR)/sweep.toml
	printf '%s\n' '# Written by scripts/divider_sweep.tcl through make divider-sweep' \
	    'corner,lowest_ghz,highest_ghz,failed_ghz' > $(SWEEP_DIR)/range.csv
	for corner in $(SWEEP_CORNERS); do \
		signoff sim $(SWEEP_DIR)/sweep.toml divider_sweep --corner $$corner || exit 1; \
		run=build/signoff/sweep.sim.divider_sweep/spec/divider_sweep/$$corner; \
		cp $$run/divider_sweep.csv $(SWEEP_DIR)/$$corner.csv || exit 1; \
		cat $$run/divider_range.csv >> $(SWEEP_DIR)/range.csv || exit 1; \
	done
	cat $(SWEEP_DIR)/range.csv

# Run the tests and the whole sign-off
test: sequencer layout
	tclsh tests/meas.test
	tclsh tests/seq.test
	tclsh tests/tune.test
	python3 -m unittest discover -s tests -p 'test_*.py'
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || exit 1; done

# Draw the drawn blocks in batch Magic, written to build/layout
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	for block in lo_core vco buffer; do $(MAGIC) layout/$$block.tcl </dev/null || exit 1; done
