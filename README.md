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

Every figure below comes from the last whole `signoff run signoff/hohlo.toml`, run by `.ci/run` in a clean clone, and the table was printed from its `spec/values.csv` by `python3 scripts/plot_datasheet.py corners`. The verdict was SIGNOFF PASS for both configurations. The lock check had nothing to compare in the clone, which has no copy of the locked limits beside it, and `signoff lock` passes in the working tree. lo_core (the divider, the four drivers and both quads) is simulated as its extracted layout, capacitance only, in every bench that holds it. The bias block, headers, VCO, coil and buffer stay schematic, so signoff labels those rows "on the schematic". The loop bench simulates one schematic driver input stage loaded with the wiring capacitance that extraction finds on its nets. The model rows come from the Python model, with its parameters from block simulations at the same corner, and model_agreement compares it with a transistor tank transient. The sequencer rows come from its RTL in Icarus and from the sequencer routed by the stock OpenROAD flow at the slow and fast Liberty corners with a 5% derate. `signoff run signoff/lo_core.toml` gave zero DRC errors in KLayout and Magic, an LVS match and its own quadrature row on the extracted core.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C), ss_cold_lowrc (ss, 1.62 V, -20 C, low R and C) and ff_hot_low (ff, 1.62 V, 85 C, low R and C). Rows after lo_leakage are the project's own, from faults found in the design reviews. quad_gate_stress_high_supply runs at ss_cold with VDD raised to 1.98 V.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc | ff_hot_low |
|---|---|---|---|---|---|---|
| tuning_low_edge (GHz) | max 2.4 | 2.278 | 2.269 | 2.306 | 2.348 | 2.311 |
| tuning_high_edge (GHz) | min 2.48 | 2.519 | 2.526 | 2.527 | 2.53 | 2.523 |
| wake_time (ns) | max 250 | 188.6 | 188.7 | 188.6 | 188.7 | 188.6 |
| wake_swing (%) | min 90 | 99.98 | 97.93 | 96.83 | 95.25 | 95.87 |
| wake_quadrature (deg) | max 10 | 0.07018 | 0.08713 | 0.05004 | 0.1382 | 0.03425 |
| main_typical (ns) | max 250 | 188.6 |  |  |  |  |
| quadrature (deg) | max 3 | 0.06484 | 0.07939 | 0.05066 | 0.1383 | 0.03478 |
| quadrature_mismatch (deg) | max 5 |  | 2.222 (worst of 30) |  | 2.244 (worst of 30) |  |
| conversion_gain (dB) | min -6 | -3.702 | -3.605 | -3.624 | -3.768 | -3.933 |
| iq_gain_mismatch (dB) | max 0.5 | 0.0416 | 0.01084 | 0.01617 | 0.06137 | 0.03828 |
| active_current (mA) | max 16 | 10.21 |  |  |  |  |
| powerdown_current (uA) | max 5 |  |  | 0.3774 |  |  |
| driver_stability (deg) | min 60 | 94.05 | 85.61 | 98.52 | 79.98 | 96.68 |
| model_agreement (%) | max 1 | 0.1443 | 0.1143 | 0.1514 | 0.1472 | 0.1133 |
| sequencer_checks | max 0 | 0 |  |  |  |  |
| sequencer_reset | max 0 | 0 |  |  |  |  |
| sequencer_setup_slack | min 0 | 1.986 |  |  |  |  |
| sequencer_hold_slack | min 0 | 0.1971 |  |  |  |  |
| sequencer_route | max 0 | 0 |  |  |  |  |
| input_p1db (dBm) | min -6 | 7.414 |  |  |  |  |
| lo_leakage (dBm) | max -50 | -58.66 | -58.42 | -58.38 | -58.26 | -59.69 |
| wake_vco_started | min 1 | 1 | 1 | 1 | 1 | 1 |
| wake_lo_in_band (GHz) | min 2.4 to max 2.48 | 2.436 | 2.444 | 2.458 | 2.43 | 2.46 |
| wake_rails_off (mV) | min -50 to max 50 | 0.0001392 | 0.0001006 | 0.001162 | 8.775e-05 | 0.0008206 |
| wake_tail_settled (%) | min 95 to max 105 | 100.8 | 100 | 100.8 | 99.83 | 100.4 |
| wake_vb_settled (mV) | min -30 to max 30 | 6.723 | 10.92 | 3.865 | 6.76 | 6.612 |
| varactor_stress (V) | max 1.98 | 1.107 | 1.121 | 1.036 | 0.8597 | 0.945 |
| wake_gate_stress (V) | max 1.98 | 1.547 | 1.55 | 1.502 | 1.502 | 1.309 |
| wake_ready_undershoot (mV) | min -100 | -37.66 | -42.82 | -25.01 | -42.82 | -29.95 |
| quad_gate_stress_high_supply (V) | max 1.98 |  | 1.809 |  |  |  |
| ibias_headroom (mV) | min 400 | 809.5 | 619.8 | 999.3 | 619.8 | 643 |
| band_switch_stress (V) | max 1.98 | 1.489 | 1.369 | 1.598 | 1.324 | 1.343 |
| sequencer_random_state | max 0 | 0 |  |  |  |  |

The band code that the tuning bench chose was 3, 1, 5, 5 and 5 at tt, ss_cold, ff_hot, ss_cold_lowrc and ff_hot_low, and the wake bench picked 4, 2, 6, 7 and 6 at VCTRL = 0.9 V. input_p1db and lo_leakage are stretch rows. Both are met.

Four planted faults are listed as `[[fault]]` entries, and each was caught in the same run: the Q driver phases swapped in the schematic and the layout (quadrature, 179.93 to 179.99 degrees), the fixed tank capacitors drawn one size too large (tuning_high_edge, 2.405 GHz at ss_cold), BIAS_EN and the count released from the first synchronizer flop (sequencer_checks, 12157 failures), and a missing tie via in the layout (LVS of lo_core).

`signoff/pending` lists what is not met or not done. The datasheet gives every row with its minimum, typical and maximum and the main curves. `doc/design_review.rst` lists every review finding with the run that covers it, and `doc/design_notes.md` keeps each design failure with its cause and fix. Outside CI, `make crossings` runs each block's bench at seven more crossings of the range, `make divider-sweep` sweeps the divider input from 4.0 to 6.5 GHz, and `make quad-mismatch` runs 300 samples. Their records are in `doc/crossings.md`, `doc/divider_sweep.md` and `doc/quad_mismatch.md`. The crossings run of the final design met every row at all seven crossings. It showed the divider reset net RSTI at up to 2.072 V at ss_cold_high, above the 1.98 V device maximum, which no row holds yet and which stands in `signoff/pending`.

`.ci/run` took 35.0 minutes on 8 cores in a clean clone with an empty HOME and nothing else running: 20.6 minutes for the spec check of signoff/hohlo.toml, 13.7 minutes for its planted faults and under a minute for signoff/lo_core.toml. An earlier clean-clone run of the same circuits took 38.6 minutes and gave the same figures. That is over the 30 minutes that CI aims at, and it stands in `signoff/pending`. The planted tank-capacitor fault alone takes about 13 minutes, because signoff reruns the tuning bench at all five corners two at a time.

## Use

You need ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with its flow scripts in `$FLOW_HOME`, tclsh with tcllib, Python 3 with NumPy and Matplotlib, and `signoff`, the project's sign-off command. `signoff` is a required tool, and only a run whose last line is SIGNOFF PASS is signed off.

    .ci/run     # installs what is missing, then runs make test and prints signoff/pending
    make test   # measurement, model and script tests, then signoff run on each configuration in signoff/

`make` alone runs the whole-circuit wake bench at tt. `make crossings`, `make quad-mismatch` and `make divider-sweep` run the longer records outside CI, and `python3 scripts/plot_datasheet.py` makes the datasheet's plots from the last whole run.
