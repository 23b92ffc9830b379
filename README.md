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

Every figure below comes from the last whole `signoff run signoff/hohlo.toml`, run by `.ci/run` in a clean clone at the commit that added this table's design, and the table was printed from its `spec/values.csv` by `python3 scripts/plot_datasheet.py corners`. The verdict was SIGNOFF PASS for both configurations. The lock check passed in the clone, which had the locked limits beside it. lo_core (the divider, the four drivers and both quads) is simulated as its extracted layout, capacitance only, in every bench that holds it. The bias block, headers, VCO, coil and buffer stay schematic, so signoff labels those rows "on the schematic". The loop bench simulates one schematic driver input stage loaded with the wiring capacitance that extraction finds on its nets. The model rows come from the Python model, with its parameters from block simulations at the same corner, and model_agreement compares it with a transistor tank transient. The sequencer rows come from its RTL in Icarus and from the sequencer routed by the stock OpenROAD flow at the slow and fast Liberty corners with a 5% derate. `signoff run signoff/lo_core.toml` gave zero DRC errors in KLayout and Magic, an LVS match and its own quadrature row on the extracted core.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C), ss_cold_lowrc (ss, 1.62 V, -20 C, low R and C) and ff_hot_low (ff, 1.62 V, 85 C, low R and C). Rows after lo_leakage are the project's own, from faults found in the design reviews. quad_gate_stress_high_supply and rsti_stress_high_supply run at ss_cold with VDD raised to 1.98 V, and compression_model_agreement runs at tt.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc | ff_hot_low |
|---|---|---|---|---|---|---|
| tuning_low_edge (GHz) | max 2.4 | 2.313 | 2.34 | 2.315 | 2.341 | 2.319 |
| tuning_high_edge (GHz) | min 2.48 | 2.52 | 2.553 | 2.505 | 2.513 | 2.501 |
| wake_time (ns) | max 250 | 188.6 | 188.7 | 188.6 | 188.7 | 188.6 |
| wake_swing (%) | min 90 | 100 | 98.21 | 96.93 | 95.6 | 96.04 |
| wake_quadrature (deg) | max 10 | 0.07032 | 0.08629 | 0.06147 | 0.1384 | 0.04053 |
| main_typical (ns) | max 250 | 188.6 |  |  |  |  |
| quadrature (deg) | max 3 | 0.06965 | 0.08231 | 0.05552 | 0.1391 | 0.03988 |
| quadrature_mismatch (deg) | max 5 |  | 1.912 (worst of 30) |  | 2.108 (worst of 30) |  |
| conversion_gain (dB) | min -6 | -3.683 | -3.6 | -3.613 | -3.719 | -3.907 |
| iq_gain_mismatch (dB) | max 0.5 | 0.009804 | 0.008422 | 0.002022 | 0.008777 | 0.005267 |
| active_current (mA) | max 16 | 11.43 |  |  |  |  |
| powerdown_current (uA) | max 5 |  |  | 0.377 |  |  |
| driver_stability (deg) | min 60 | 94.05 | 85.61 | 98.52 | 79.98 | 96.68 |
| model_agreement (%) | max 1 | 0.09882 | 0.0737 | 0.05544 | 0.06996 | 0.03541 |
| sequencer_checks | max 0 | 0 |  |  |  |  |
| sequencer_reset | max 0 | 0 |  |  |  |  |
| sequencer_setup_slack | min 0 | 1.986 |  |  |  |  |
| sequencer_hold_slack | min 0 | 0.1971 |  |  |  |  |
| sequencer_route | max 0 | 0 |  |  |  |  |
| input_p1db (dBm) | min -6 | 4.971 |  |  |  |  |
| lo_leakage (dBm) | max -50 | -58.8 | -58.44 | -58.47 | -58.56 | -59.98 |
| wake_vco_started | min 1 | 1 | 1 | 1 | 1 | 1 |
| wake_lo_in_band (GHz) | min 2.4 to max 2.48 | 2.448 | 2.446 | 2.441 | 2.437 | 2.44 |
| wake_rails_off (mV) | min -50 to max 50 | 8.924e-05 | 6.512e-05 | 0.00113 | 6.512e-05 | 0.0007844 |
| wake_tail_settled (%) | min 95 to max 105 | 100 | 100 | 100 | 100 | 100 |
| wake_vb_settled (mV) | min -30 to max 30 | 6.211 | 9.311 | 3.674 | 5.98 | 6.014 |
| tune_band_low_control (V) | min 0.4 | 0.65 | 0.4579 | 0.684 | 0.4815 | 0.6248 |
| tune_band_high_control (V) | max 1.4 | 1.013 | 0.7933 | 1.09 | 0.8373 | 1.026 |
| tune_band_span (V) | min 0.3 | 0.363 | 0.3355 | 0.4064 | 0.3559 | 0.4008 |
| tune_spare_codes | min 1 to max 6 | 3 | 1 | 5 | 5 | 5 |
| bank_centre_code | min 1 to max 6 | 2.894 | 1.665 | 4.828 | 5.832 | 5.129 |
| tank_amplitude_drive (V) | min 0.55 | 0.7255 | 0.774 | 0.6951 | 0.711 | 0.6642 |
| varactor_stress (V) | max 1.98 | 1.566 | 1.507 | 1.488 | 1.382 | 1.374 |
| wake_gate_stress (V) | max 1.98 | 1.54 | 1.543 | 1.499 | 1.497 | 1.304 |
| wake_ready_undershoot (mV) | min -100 | -37.21 | -42.79 | -25.1 | -42.69 | -30.03 |
| quad_gate_stress_high_supply (V) | max 1.98 |  | 1.803 |  |  |  |
| rsti_stress_high_supply (V) | max 1.98 |  | 1.96 |  |  |  |
| ibias_headroom (mV) | min 400 | 809.5 | 619.8 | 999.3 | 619.8 | 643 |
| band_switch_stress (V) | max 1.98 | 1.401 | 1.27 | 1.526 | 1.29 | 1.29 |
| compression_model_agreement (dB) | min -1 to max 1 | -0.2726 |  |  |  |  |
| sequencer_random_state | max 0 | 0 |  |  |  |  |

In the chosen code the tuning bench found the LO at 2.400 and 2.480 GHz at these control voltages, with the KVCO there. The tank amplitude is the smallest over that code's tuning runs, against the LO benches' drive of 0.55 V differential peak.

| Corner | Code | 2.400 GHz at (V) | 2.480 GHz at (V) | KVCO at 2.400 / 2.480 (MHz/V) | Tank amplitude (V) | Wake code and VCTRL |
|---|---|---|---|---|---|---|
| tt | 3 | 0.650 | 1.013 | 178 / 218 | 0.725 | 3 at 0.882 V |
| ss_cold | 1 | 0.458 | 0.793 | 217 / 265 | 0.774 | 2 at 0.964 V |
| ff_hot | 5 | 0.684 | 1.090 | 181 / 148 | 0.695 | 5 at 0.894 V |
| ss_cold_lowrc | 5 | 0.481 | 0.837 | 184 / 215 | 0.711 | 6 at 0.890 V |
| ff_hot_low | 5 | 0.625 | 1.026 | 198 / 130 | 0.664 | 5 at 0.817 V |

The wake bench takes the code nearest 2.44 GHz at 0.85 V and sets VCTRL from that code's estimated LO. input_p1db and lo_leakage are stretch rows. Both are met. The compress bench gave a transistor P1dB of +5.24 dBm at tt against the model's +4.97 dBm.

Four planted faults are listed as `[[fault]]` entries, and each was caught in the same run: the Q driver phases swapped in the schematic and the layout (quadrature, 179.94 to 180.00 degrees), the fixed tank capacitors drawn one size too large (bank_centre_code, -0.60 at ss_cold), BIAS_EN and the count released from the first synchronizer flop (sequencer_checks, 12157 failures), and a missing tie via in the layout (LVS of lo_core).

`signoff/pending` lists what is not met or not done. The datasheet gives every row with its minimum, typical and maximum and the main curves. `doc/design_review.rst` lists every review finding with the run that covers it, and `doc/design_notes.md` keeps each design failure with its cause and fix. Outside CI, `make crossings` runs each block's bench at seven more crossings of the range and the tuning bench with 50 fF more on each tank side, `make divider-sweep` sweeps the divider input from 4.0 to 6.5 GHz, and `make quad-mismatch` runs 300 samples. Their records are in `doc/crossings.md`, `doc/divider_sweep.md` and `doc/quad_mismatch.md`, and `doc/bench_times.md` gives the time of each bench. The crossings run of the final design met every row at all seven crossings, but the bank centre code fell to 0.80 at ff_hot_highrc, and the 300-sample quadrature runs give a sigma of 1.17 and 1.23 degrees against the plan's 1.0. Both stand in `signoff/pending`. The crossings, the tank margin runs and the 300-sample runs were made with the longer benches that `doc/bench_times.md` describes, and have not been repeated with the shorter ones. The circuits have not changed since.

`.ci/run` took 14.1 minutes on 8 cores and 79.5 CPU-minutes (user plus sys) in a clean clone with an empty HOME and nothing else running, on a machine whose CPU time unit is 33.5 s. That is 25.2 units of wall time and 142 units of CPU time, against 35 and 170. The spec check of signoff/hohlo.toml took 11.8 minutes, its planted faults 1.4 minutes and signoff/lo_core.toml under a minute. `doc/bench_times.md` gives the time of each bench and what each was cut to.

## Use

You need ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with its flow scripts in `$FLOW_HOME`, tclsh with tcllib, Python 3 with NumPy and Matplotlib, and `signoff`, the project's sign-off command. `signoff` is a required tool, and only a run whose last line is SIGNOFF PASS is signed off.

    .ci/run     # installs what is missing, then runs make test and prints signoff/pending
    make test   # measurement, model and script tests, then signoff run on each configuration in signoff/

`make` alone runs the whole-circuit wake bench at tt. `make crossings`, `make quad-mismatch` and `make divider-sweep` run the longer records outside CI, and `python3 scripts/plot_datasheet.py` makes the datasheet's plots from the last whole run.
