# HOHLO

HOHLO is a power-gated quadrature LO and I/Q passive down-conversion macro on SKY130 for a duty-cycled 2.4 GHz IEEE 802.15.4 receiver. An NMOS LC VCO at twice the LO feeds a CML buffer, a divide-by-two of two tailless CML latches, four self-biased LO drivers and two NMOS switch quads. A SystemVerilog sequencer on CLK32 wakes the macro from power-down, and LO_READY rises 189 ns after PD falls. `doc/datasheet.md` is the user guide.

```
 IBIAS -> bias -> tails, VVAR1 and VVAR2 (varactor channels), VCK, VB (quad gates)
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
| tuning_low_edge (GHz) | max 2.4 | 2.332 | 2.301 | 2.32 | 2.325 | 2.36 |
| tuning_high_edge (GHz) | min 2.48 | 2.574 | 2.548 | 2.535 | 2.557 | 2.589 |
| wake_time (ns) | max 250 | 188.6 | 188.7 | 188.6 | 188.7 | 188.6 |
| wake_swing (%) | min 90 | 100.1 | 98.25 | 96.97 | 95.67 | 96.09 |
| wake_quadrature (deg) | max 10 | 0.05498 | 0.07351 | 0.06111 | 0.1257 | 0.03422 |
| main_typical (ns) | max 250 | 188.6 |  |  |  |  |
| quadrature (deg) | max 3 | 0.05556 | 0.06753 | 0.05465 | 0.1248 | 0.03324 |
| quadrature_mismatch (deg) | max 5 |  | 2.707 (worst of 30) |  | 2.821 (worst of 30) |  |
| conversion_gain (dB) | min -6 | -3.675 | -3.575 | -3.613 | -3.682 | -3.893 |
| iq_gain_mismatch (dB) | max 0.5 | 0.01034 | 0.005135 | 0.001991 | 0.01047 | 0.005352 |
| active_current (mA) | max 16 | 12.19 |  |  |  |  |
| powerdown_current (uA) | max 5 |  |  | 0.3843 |  |  |
| driver_stability (deg) | min 60 | 94.05 | 85.61 | 98.52 | 79.98 | 96.68 |
| model_agreement (%) | max 1 | 0.1139 | 0.1132 | 0.1104 | 0.1601 | 0.1107 |
| sequencer_checks | max 0 | 0 |  |  |  |  |
| sequencer_reset | max 0 | 0 |  |  |  |  |
| sequencer_setup_slack | min 0 | 1.986 |  |  |  |  |
| sequencer_hold_slack | min 0 | 0.1971 |  |  |  |  |
| sequencer_route | max 0 | 0 |  |  |  |  |
| input_p1db (dBm) | min -6 | 5.012 |  |  |  |  |
| lo_leakage (dBm) | max -50 | -58.9 | -58.49 | -58.6 | -58.56 | -60.08 |
| wake_vco_started | min 1 | 1 | 1 | 1 | 1 | 1 |
| wake_lo_in_band (GHz) | min 2.4 to max 2.48 | 2.445 | 2.441 | 2.439 | 2.437 | 2.439 |
| wake_rails_off (mV) | min -50 to max 50 | 8.924e-05 | 6.512e-05 | 0.00113 | 6.512e-05 | 0.0007844 |
| wake_tail_settled (%) | min 95 to max 105 | 100 | 100 | 100 | 100 | 100 |
| wake_vb_settled (mV) | min -30 to max 30 | 5.971 | 8.722 | 3.404 | 5.54 | 5.4 |
| wake_varactor_levels_settled (mV) | min -10 to max 10 | -0.8282 | -2.439 | -1.052 | -1.104 | -0.5765 |
| tune_band_low_control (V) | min 0.4 | 0.7891 | 0.7044 | 0.5866 | 0.7199 | 0.8047 |
| tune_band_high_control (V) | max 1.4 | 1.172 | 1.084 | 0.9917 | 1.059 | 1.192 |
| tune_band_span (V) | min 0.3 | 0.3831 | 0.3793 | 0.4051 | 0.3389 | 0.3873 |
| tune_code_overlap (MHz) | min 100 | 124 | 130.9 | 123.2 | 152.1 | 136 |
| tune_supply_pushing (MHz/V) | min -40 to max 40 | 21.08 | 25.09 |  |  |  |
| varactor_bias_headroom (mV) | min 100 | 736.1 | 458 | 999.7 | 457.6 | 637.1 |
| vco_header_drop (mV) | max 30 | 11.24 | 14.18 | 19.69 | 14.26 | 25.34 |
| tune_spare_codes | min 1 to max 6 | 3 | 2 | 5 | 5 | 4 |
| bank_centre_code | min 1 to max 6 | 3.339 | 2.086 | 4.752 | 5.175 | 4.607 |
| tank_amplitude_drive (V) | min 0.55 | 0.7093 | 0.6919 | 0.6726 | 0.6828 | 0.6785 |
| varactor_stress (V) | max 1.98 | 1.81 | 1.811 | 1.791 | 1.793 | 1.793 |
| wake_gate_stress (V) | max 1.98 | 1.542 | 1.547 | 1.502 | 1.5 | 1.31 |
| wake_ready_undershoot (mV) | min -100 | -37.43 | -42.84 | -24.8 | -42.82 | -29.98 |
| quad_gate_stress_high_supply (V) | max 1.98 |  | 1.802 |  |  |  |
| rsti_stress_high_supply (V) | max 1.98 |  | 1.96 |  |  |  |
| ibias_headroom (mV) | min 400 | 809.5 | 619.8 | 999.3 | 619.8 | 643 |
| band_switch_stress (V) | max 1.98 | 1.407 | 1.281 | 1.52 | 1.287 | 1.288 |
| compression_model_agreement (dB) | min -1 to max 1 | -0.2622 |  |  |  |  |
| sequencer_random_state | max 0 | 0 |  |  |  |  |

In the chosen code the tuning bench found the LO at 2.480 and 2.400 GHz at these control voltages, with the KVCO there and at 0.4, 0.8 and 1.2 V. The LO falls as VCTRL rises. The overlaps are those of the chosen code's LO range inside 0.4 to 1.4 V with the codes below and above it. The tank amplitude is the smallest over that code's tuning runs, against the LO benches' drive of 0.55 V differential peak, and the bias margin is the smaller drain-source voltage less saturation voltage of the two devices that set the varactor channel levels.

| Corner | Code | 2.480 GHz at (V) | 2.400 GHz at (V) | KVCO at 2.480 / 2.400 (MHz/V) | KVCO at 0.4 / 0.8 / 1.2 V (MHz/V) | Overlap below / above (MHz) | Pushing (MHz/V) | Tank amplitude (V) | Bias margin (mV) | Wake code and VCTRL |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 0.789 | 1.172 | -209 / -203 | -128 / -209 / -201 | 145 / 124 | 21.1 | 0.709 | 736 | 3 at 0.949 V |
| ss_cold | 2 | 0.704 | 1.084 | -217 / -209 | -113 / -214 / -208 | 133 / 131 | 25.1 | 0.692 | 458 | 2 at 0.879 V |
| ff_hot | 5 | 0.587 | 0.992 | -191 / -196 | -148 / -198 / -162 | 135 / 123 | 18.3 | 0.673 | 1000 | 5 at 0.790 V |
| ss_cold_lowrc | 5 | 0.720 | 1.059 | -238 / -229 | -117 / -235 / -206 | 165 / 152 | 22.7 | 0.683 | 458 | 5 at 0.891 V |
| ff_hot_low | 4 | 0.805 | 1.192 | -221 / -178 | -153 / -221 / -170 | 136 / 138 | 24.0 | 0.678 | 637 | 5 at 0.756 V |

The model bench prints estimates of the phase noise at 1 MHz offset at the LO from .noise. Over the five corners the bias network (the varactor level lines and the gate resistors) gives -124.1 to -125.4 dBc/Hz and a Leeson estimate of the tank with an assumed noise factor of 2 gives -118.4 to -120.4 dBc/Hz. Phase noise is not a row.

The wake bench takes the code nearest 2.44 GHz at 0.85 V and sets VCTRL from that code's estimated LO. input_p1db and lo_leakage are stretch rows. Both are met. The compress bench gave a transistor P1dB of +5.24 dBm at tt against the model's +4.97 dBm.

Four planted faults are listed as `[[fault]]` entries, and each was caught in the same run: the Q driver phases swapped in the schematic and the layout (quadrature, 179.93 to 179.99 degrees), the fixed tank capacitors drawn too large (bank_centre_code, -0.34 at ss_cold), BIAS_EN and the count released from the first synchronizer flop (sequencer_checks, 12157 failures), and a missing tie via in the layout (LVS of lo_core).

`signoff/pending` lists what is not met or not done. The datasheet gives every row with its minimum, typical and maximum and the main curves. `doc/design_review.rst` lists every review finding with the run that covers it, and `doc/design_notes.md` keeps each design failure with its cause and fix. Outside CI, `make crossings` runs each block's bench at seven more crossings of the range and the tuning bench with 20 fF less and 50 fF more on each tank side, `make divider-sweep` sweeps the divider input from 4.0 to 6.5 GHz, and `make quad-mismatch` runs 300 samples. Their records are in `doc/crossings.md`, `doc/divider_sweep.md` and `doc/quad_mismatch.md`, and `doc/bench_times.md` gives the time of each bench. The crossings run and the six tank-margin runs of this design met every row. The tightest is the overlap of the chosen code with its neighbours, 102 MHz at ff_hot_highrc against 100 MHz. The 300-sample quadrature runs, the divider sweep and the record of the ten mismatch seeds were not repeated for this design, whose changes lie in the bias block, the headers and the VCO. The 300-sample runs gave a sigma of 1.17 and 1.23 degrees against the plan's 1.0, which stands in `signoff/pending`. With this design the worst of the 30 CI samples rose from 1.91 to 2.71 degrees at ss_cold and from 2.11 to 2.82 degrees at ss_cold_lowrc, still inside the 5 degree limit. Its cause was not examined.

`.ci/run` took 14.3 minutes on 8 cores and 86.0 CPU-minutes (user plus sys) in a clean clone with an empty HOME and nothing else running, on a machine whose CPU time unit is 34.6 s. That is 24.8 units of wall time and 149 units of CPU time, against 35 and 170. The spec check of signoff/hohlo.toml took 12.3 minutes, its planted faults 1.3 minutes and signoff/lo_core.toml under a minute. `doc/bench_times.md` gives the time of each bench and what each was cut to.

## Use

You need ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with its flow scripts in `$FLOW_HOME`, tclsh with tcllib, Python 3 with NumPy and Matplotlib, and `signoff`, the project's sign-off command. `signoff` is a required tool, and only a run whose last line is SIGNOFF PASS is signed off.

    .ci/run     # installs what is missing, then runs make test and prints signoff/pending
    make test   # measurement, model and script tests, then signoff run on each configuration in signoff/

`make` alone runs the whole-circuit wake bench at tt. `make crossings`, `make quad-mismatch` and `make divider-sweep` run the longer records outside CI, and `python3 scripts/plot_datasheet.py` makes the datasheet's plots from the last whole run.
