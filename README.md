# HOHLO

HOHLO is a power-gated quadrature LO and I/Q passive down-conversion macro on SKY130 for a duty-cycled 2.4 GHz IEEE 802.15.4 receiver. An NMOS LC VCO at twice the LO feeds a CML buffer, a divide-by-two of two tailless CML latches, four self-biased LO drivers and two NMOS switch quads. A SystemVerilog sequencer on CLK32 wakes the macro from power-down, and LO_READY rises 189 ns after PD falls. `doc/datasheet.md` is the user guide.

```
 IBIAS -> bias -> tails, VVAR, VCK, VB (quad gates)
 BAND[2:0], VCTRL -> vco == buffer == divider ==> lo_driver x4 -> quad_i, quad_q -> IP IN QP QN
 PD, CLK32 -> sequencer -> BIAS_EN, VCO_EN, DIV_RST, LO_READY -> headers
```

## Contents

| Folder | Contents |
|---|---|
| circuits | One SPICE subcircuit a block, sizes explained beside each device |
| rtl | The sequencer in SystemVerilog |
| layout | The Magic script that draws lo_core |
| benches | ngspice decks and the sequencer's SystemVerilog testbench |
| meas | Tcl measurements that the benches run |
| model | The Python model of the tank and the quads |
| scripts | Bench commands, synthesis, the flow, the crossings and the plots |
| signoff | Sign-off configurations, the locked limits and the pending list |
| tests | Tests of the measurements, the model and the scripts, planted faults, and their cases |
| doc | Datasheet, design review, design notes and records of the longer runs |

## Results

Every figure below comes from the last whole `signoff run signoff/hohlo.toml`, run by `.ci/run` in a clean clone at the commit that added this table's design, and the table was printed from its `spec/values.csv` by `python3 scripts/plot_datasheet.py corners`. The verdict was SIGNOFF PASS for both configurations. The lock check had nothing to compare in the clone, which has no copy of the locked limits beside it, and `signoff lock` passes in the working tree. lo_core (the divider, the four drivers and both quads) is simulated as its extracted layout, capacitance only, in every bench that holds it. The bias block, headers, VCO, coil and buffer stay schematic, so signoff labels those rows "on the schematic". The loop bench simulates one schematic driver input stage loaded with the wiring capacitance that extraction finds on its nets. The model rows come from the Python model, with its parameters from block simulations at the same corner, and model_agreement compares it with a transistor tank transient. The sequencer rows come from its RTL in Icarus and from the sequencer routed by the stock OpenROAD flow at the slow and fast Liberty corners with a 5% derate. `signoff run signoff/lo_core.toml` gave zero DRC errors in KLayout and Magic, an LVS match and its own quadrature row on the extracted core.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C), ss_cold_lowrc (ss, 1.62 V, -20 C, low R and C) and ff_hot_low (ff, 1.62 V, 85 C, low R and C). Rows after lo_leakage are the project's own, from faults found in the design reviews. quad_gate_stress_high_supply and rsti_stress_high_supply run at ss_cold with VDD raised to 1.98 V, and compression_model_agreement runs at tt.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc | ff_hot_low |
|---|---|---|---|---|---|---|
| tuning_low_edge (GHz) | max 2.4 | 2.312 | 2.339 | 2.314 | 2.34 | 2.318 |
| tuning_high_edge (GHz) | min 2.48 | 2.519 | 2.551 | 2.503 | 2.512 | 2.5 |
| wake_time (ns) | max 250 | 188.6 | 188.7 | 188.6 | 188.7 | 188.6 |
| wake_swing (%) | min 90 | 100 | 98.2 | 96.93 | 95.58 | 96.04 |
| wake_quadrature (deg) | max 10 | 0.06912 | 0.09074 | 0.0594 | 0.1408 | 0.0407 |
| main_typical (ns) | max 250 | 188.6 |  |  |  |  |
| quadrature (deg) | max 3 | 0.06965 | 0.08231 | 0.05552 | 0.1391 | 0.03988 |
| quadrature_mismatch (deg) | max 5 |  | 1.917 (worst of 30) |  | 2.109 (worst of 30) |  |
| conversion_gain (dB) | min -6 | -3.696 | -3.606 | -3.624 | -3.746 | -3.924 |
| iq_gain_mismatch (dB) | max 0.5 | 0.03408 | 0.0237 | 0.02119 | 0.05613 | 0.03005 |
| active_current (mA) | max 16 | 11.43 |  |  |  |  |
| powerdown_current (uA) | max 5 |  |  | 0.377 |  |  |
| driver_stability (deg) | min 60 | 94.05 | 85.61 | 98.52 | 79.98 | 96.68 |
| model_agreement (%) | max 1 | 0.164 | 0.1416 | 0.1164 | 0.1328 | 0.09367 |
| sequencer_checks | max 0 | 0 |  |  |  |  |
| sequencer_reset | max 0 | 0 |  |  |  |  |
| sequencer_setup_slack | min 0 | 1.986 |  |  |  |  |
| sequencer_hold_slack | min 0 | 0.1971 |  |  |  |  |
| sequencer_route | max 0 | 0 |  |  |  |  |
| input_p1db (dBm) | min -6 | 4.971 |  |  |  |  |
| lo_leakage (dBm) | max -50 | -58.63 | -58.4 | -58.34 | -58.38 | -59.71 |
| wake_vco_started | min 1 | 1 | 1 | 1 | 1 | 1 |
| wake_lo_in_band (GHz) | min 2.4 to max 2.48 | 2.449 | 2.447 | 2.442 | 2.437 | 2.441 |
| wake_rails_off (mV) | min -50 to max 50 | 0.0001405 | 9.417e-05 | 0.00117 | 8.215e-05 | 0.0008254 |
| wake_tail_settled (%) | min 95 to max 105 | 100.8 | 98.36 | 100.3 | 98.3 | 99.14 |
| wake_vb_settled (mV) | min -30 to max 30 | 6.27 | 9.107 | 3.748 | 5.86 | 6.051 |
| tune_band_low_control (V) | min 0.4 | 0.6579 | 0.4649 | 0.6916 | 0.4894 | 0.6309 |
| tune_band_high_control (V) | max 1.4 | 1.019 | 0.7995 | 1.101 | 0.8434 | 1.034 |
| tune_band_span (V) | min 0.3 | 0.3615 | 0.3346 | 0.4089 | 0.354 | 0.4033 |
| tune_spare_codes | min 1 to max 6 | 3 | 1 | 5 | 5 | 5 |
| bank_centre_code | min 1 to max 6 | 2.873 | 1.647 | 4.803 | 5.805 | 5.105 |
| tank_amplitude_drive (V) | min 0.55 | 0.723 | 0.771 | 0.6928 | 0.7085 | 0.6622 |
| varactor_stress (V) | max 1.98 | 1.565 | 1.506 | 1.487 | 1.381 | 1.373 |
| wake_gate_stress (V) | max 1.98 | 1.54 | 1.543 | 1.501 | 1.494 | 1.306 |
| wake_ready_undershoot (mV) | min -100 | -37.39 | -42.77 | -25.1 | -42.55 | -29.81 |
| quad_gate_stress_high_supply (V) | max 1.98 |  | 1.803 |  |  |  |
| rsti_stress_high_supply (V) | max 1.98 |  | 1.96 |  |  |  |
| ibias_headroom (mV) | min 400 | 809.5 | 619.8 | 999.3 | 619.8 | 643 |
| band_switch_stress (V) | max 1.98 | 1.399 | 1.268 | 1.524 | 1.288 | 1.288 |
| compression_model_agreement (dB) | min -1 to max 1 | -0.365 |  |  |  |  |
| sequencer_random_state | max 0 | 0 |  |  |  |  |

In the chosen code the tuning bench found the LO at 2.400 and 2.480 GHz at these control voltages, with the KVCO there. The tank amplitude is the smallest over that code's tuning runs, against the LO benches' drive of 0.55 V differential peak.

| Corner | Code | 2.400 GHz at (V) | 2.480 GHz at (V) | KVCO at 2.400 / 2.480 (MHz/V) | Tank amplitude (V) | Wake code and VCTRL |
|---|---|---|---|---|---|---|
| tt | 3 | 0.658 | 1.019 | 178 / 200 | 0.723 | 3 at 0.888 V |
| ss_cold | 1 | 0.465 | 0.800 | 214 / 269 | 0.771 | 2 at 0.970 V |
| ff_hot | 5 | 0.692 | 1.101 | 181 / 140 | 0.693 | 5 at 0.900 V |
| ss_cold_lowrc | 5 | 0.489 | 0.843 | 183 / 217 | 0.709 | 6 at 0.896 V |
| ff_hot_low | 5 | 0.631 | 1.034 | 197 / 125 | 0.662 | 5 at 0.824 V |

The wake bench takes the code nearest 2.44 GHz at 0.85 V and sets VCTRL from that code's estimated LO. input_p1db and lo_leakage are stretch rows. Both are met. The compress bench gave a transistor P1dB of +5.34 dBm at tt against the model's +4.97 dBm.

Four planted faults are listed as `[[fault]]` entries, and each was caught in the same run: the Q driver phases swapped in the schematic and the layout (quadrature, 179.94 to 180.00 degrees), the fixed tank capacitors drawn one size too large (bank_centre_code, -0.62 at ss_cold), BIAS_EN and the count released from the first synchronizer flop (sequencer_checks, 12157 failures), and a missing tie via in the layout (LVS of lo_core).

`signoff/pending` lists what is not met or not done. The datasheet gives every row with its minimum, typical and maximum and the main curves. `doc/design_review.rst` lists every review finding with the run that covers it, and `doc/design_notes.md` keeps each design failure with its cause and fix. Outside CI, `make crossings` runs each block's bench at seven more crossings of the range and the tuning bench with 50 fF more on each tank side, `make divider-sweep` sweeps the divider input from 4.0 to 6.5 GHz, and `make quad-mismatch` runs 300 samples. Their records are in `doc/crossings.md`, `doc/divider_sweep.md` and `doc/quad_mismatch.md`, and `doc/bench_times.md` gives the time of each bench. The crossings run of the final design met every row at all seven crossings, but the bank centre code fell to 0.80 at ff_hot_highrc, and the 300-sample quadrature runs give a sigma of 1.17 and 1.23 degrees against the plan's 1.0. Both stand in `signoff/pending`.

`.ci/run` took 20.4 minutes on 8 cores and 122.6 CPU-minutes (user plus sys) in a clean clone with an empty HOME and nothing else running: 17.7 minutes for the spec check of signoff/hohlo.toml, 2.0 minutes for its planted faults and under a minute for signoff/lo_core.toml. A two-core machine needs about 61 minutes of CPU for it. The time misses the 20 minutes aimed at by 0.4 minute and stands in `signoff/pending`. `doc/bench_times.md` gives the time of each bench.

## Use

You need ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with its flow scripts in `$FLOW_HOME`, tclsh with tcllib, Python 3 with NumPy and Matplotlib, and `signoff`, the project's sign-off command. `signoff` is a required tool, and only a run whose last line is SIGNOFF PASS is signed off.

    .ci/run     # installs what is missing, then runs make test and prints signoff/pending
    make test   # measurement, model and script tests, then signoff run on each configuration in signoff/

`make` alone runs the whole-circuit wake bench at tt. `make crossings`, `make quad-mismatch` and `make divider-sweep` run the longer records outside CI, and `python3 scripts/plot_datasheet.py` makes the datasheet's plots from the last whole run.
