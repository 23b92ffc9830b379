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
| layout | The Magic scripts that draw lo_core, the VCO and the buffer, and their shared drawing helpers |
| benches | ngspice decks and the sequencer's SystemVerilog testbench |
| meas | Tcl measurements that the benches run |
| model | The Python model of the tank and the quads |
| scripts | Bench commands, synthesis, the flow, the crossings and the plots |
| signoff | Sign-off configurations, the locked limits and the pending list |
| tests | Tests of the measurements, the model and the scripts, planted faults, and their cases |
| doc | Datasheet, design review, design notes and records of the longer runs |

## Results

Every figure below comes from the last whole `signoff run signoff/hohlo.toml`, run by `.ci/run` in a clean clone at the commit that added this table's design, and the table was printed from its `spec/values.csv` by `python3 scripts/plot_datasheet.py corners`. The verdict was SIGNOFF PASS for all four configurations. The clone had no locked limits beside it, so its lock check was not applicable, and `signoff lock` passed in the working tree. The VCO, the buffer and lo_core (the divider, the four drivers and both quads) are simulated as their extracted layouts, capacitance only, in every bench that holds them. The bias block, the headers and the coil stay schematic, so signoff labels those rows "on the schematic", and the routes between the drawn blocks are estimates in the LO chain. The loop bench simulates one schematic driver input stage loaded with the wiring capacitance that extraction finds on its nets. The model rows come from the Python model, with its parameters from block simulations at the same corner, and model_agreement compares it with a transistor tank transient. The sequencer rows come from its RTL in Icarus and from the sequencer routed by the stock OpenROAD flow at the slow and fast Liberty corners with a 5% derate. `signoff run` of `signoff/lo_core.toml`, `signoff/vco.toml` and `signoff/buffer.toml` gave zero DRC errors in KLayout and Magic, an LVS match and each block's own rows on its extracted netlist (the datasheet's layout section gives them).

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C), ss_cold_lowrc (ss, 1.62 V, -20 C, low R and C) and ff_hot_low (ff, 1.62 V, 85 C, low R and C). Rows after lo_leakage are the project's own, from faults found in the design reviews. quad_gate_stress_high_supply and rsti_stress_high_supply run at ss_cold with VDD raised to 1.98 V, and compression_model_agreement runs at tt. varactor_stress is the peak varactor gate-to-channel voltage in the steady state at both ends of the control range.

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc | ff_hot_low |
|---|---|---|---|---|---|---|
| tuning_low_edge (GHz) | max 2.4 | 2.328 | 2.291 | 2.328 | 2.337 | 2.357 |
| tuning_high_edge (GHz) | min 2.48 | 2.557 | 2.524 | 2.538 | 2.563 | 2.576 |
| wake_time (ns) | max 250 | 188.6 | 188.7 | 188.6 | 188.7 | 188.6 |
| wake_swing (%) | min 90 | 100.1 | 98.25 | 96.98 | 95.64 | 96.1 |
| wake_quadrature (deg) | max 10 | 0.09524 | 0.1168 | 0.09656 | 0.1641 | 0.0536 |
| main_typical (ns) | max 250 | 188.6 |  |  |  |  |
| quadrature (deg) | max 3 | 0.1052 | 0.1078 | 0.09666 | 0.1712 | 0.05847 |
| quadrature_mismatch (deg) | max 5 |  | 2.366 (worst of 30) |  | 2.517 (worst of 30) |  |
| conversion_gain (dB) | min -6 | -3.674 | -3.578 | -3.614 | -3.685 | -3.892 |
| iq_gain_mismatch (dB) | max 0.5 | 0.008662 | 0.01132 | 0.004075 | 0.006155 | 0.003922 |
| active_current (mA) | max 16 | 12.18 |  |  |  |  |
| powerdown_current (uA) | max 5 |  |  | 0.3843 |  |  |
| driver_stability (deg) | min 60 | 94.05 | 85.61 | 98.52 | 79.98 | 96.68 |
| model_agreement (%) | max 1 | 0.03147 | 0.09305 | 0.08277 | 0.08255 | 0.1011 |
| sequencer_checks | max 0 | 0 |  |  |  |  |
| sequencer_reset | max 0 | 0 |  |  |  |  |
| sequencer_setup_slack | min 0 | 1.986 |  |  |  |  |
| sequencer_hold_slack | min 0 | 0.1971 |  |  |  |  |
| sequencer_route | max 0 | 0 |  |  |  |  |
| input_p1db (dBm) | min -6 | 5.02 |  |  |  |  |
| lo_leakage (dBm) | max -50 | -58.92 | -58.51 | -58.62 | -58.55 | -60.08 |
| wake_vco_started | min 1 | 1 | 1 | 1 | 1 | 1 |
| wake_lo_in_band (GHz) | min 2.4 to max 2.48 | 2.439 | 2.433 | 2.434 | 2.434 | 2.434 |
| wake_rails_off (mV) | min -50 to max 50 | 8.924e-05 | 6.512e-05 | 0.00113 | 6.512e-05 | 0.0007844 |
| wake_tail_settled (%) | min 95 to max 105 | 100.1 | 99.95 | 100.1 | 99.99 | 100.1 |
| wake_vb_settled (mV) | min -30 to max 30 | 5.877 | 8.792 | 3.365 | 5.704 | 5.4 |
| wake_varactor_levels_settled (mV) | min -10 to max 10 | -0.7508 | -2.603 | -0.9341 | -1.044 | -0.4975 |
| tune_band_low_control (V) | min 0.4 | 0.733 | 0.6056 | 0.6085 | 0.7571 | 0.7702 |
| tune_band_high_control (V) | max 1.4 | 1.133 | 1.006 | 1.023 | 1.108 | 1.168 |
| tune_band_span (V) | min 0.3 | 0.3996 | 0.4006 | 0.4146 | 0.3508 | 0.3976 |
| tune_code_overlap (MHz) | min 100 | 133.6 | 134.2 | 133.3 | 159.5 | 142.9 |
| tune_supply_pushing (MHz/V) | min -40 to max 40 | 19.79 | 23.7 |  |  |  |
| varactor_bias_headroom (mV) | min 100 | 736.1 | 458 | 999.7 | 457.6 | 637.1 |
| vco_header_drop (mV) | max 30 | 11.24 | 14.18 | 19.69 | 14.25 | 25.35 |
| tune_spare_codes | min 1 to max 6 | 3 | 2 | 5 | 5 | 4 |
| bank_centre_code | min 1 to max 6 | 3.352 | 1.922 | 4.93 | 5.597 | 4.734 |
| tank_amplitude_drive (V) | min 0.55 | 0.7605 | 0.7387 | 0.7234 | 0.7499 | 0.7253 |
| varactor_stress (V) | max 1.98 | 1.822 | 1.823 | 1.804 | 1.81 | 1.804 |
| wake_gate_stress (V) | max 1.98 | 1.542 | 1.548 | 1.499 | 1.501 | 1.309 |
| wake_ready_undershoot (mV) | min -100 | -37.63 | -42.7 | -24.97 | -42.73 | -30.02 |
| quad_gate_stress_high_supply (V) | max 1.98 |  | 1.801 |  |  |  |
| rsti_stress_high_supply (V) | max 1.98 |  | 1.959 |  |  |  |
| ibias_headroom (mV) | min 400 | 809.5 | 619.8 | 999.3 | 619.8 | 643 |
| band_switch_stress (V) | max 1.98 | 1.382 | 1.266 | 1.482 | 1.264 | 1.252 |
| compression_model_agreement (dB) | min -1 to max 1 | -0.2512 |  |  |  |  |
| sequencer_random_state | max 0 | 0 |  |  |  |  |

In the chosen code the tuning bench found the LO at 2.480 and 2.400 GHz at these control voltages, with the KVCO there and at 0.4, 0.8 and 1.2 V. The LO falls as VCTRL rises. The overlaps are those of the chosen code's LO range inside 0.4 to 1.4 V with the codes below and above it. The tank amplitude is the smallest over that code's tuning runs, against the LO benches' drive of 0.55 V differential peak, and the bias margin is the smaller drain-source voltage less saturation voltage of the two devices that set the varactor channel levels.

| Corner | Code | 2.480 GHz at (V) | 2.400 GHz at (V) | KVCO at 2.480 / 2.400 (MHz/V) | KVCO at 0.4 / 0.8 / 1.2 V (MHz/V) | Overlap below / above (MHz) | Pushing (MHz/V) | Tank amplitude (V) | Bias margin (mV) | Wake code and VCTRL |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 0.733 | 1.133 | -200 / -197 | -123 / -199 / -190 | 151 / 134 | 19.8 | 0.761 | 736 | 3 at 0.927 V |
| ss_cold | 2 | 0.606 | 1.006 | -185 / -197 | -109 / -198 / -197 | 134 / 139 | 23.7 | 0.739 | 458 | 2 at 0.830 V |
| ff_hot | 5 | 0.608 | 1.023 | -187 / -190 | -142 / -194 / -159 | 141 / 133 | 18.4 | 0.723 | 1000 | 5 at 0.837 V |
| ss_cold_lowrc | 5 | 0.757 | 1.108 | -229 / -211 | -113 / -227 / -189 | 168 / 160 | 25.3 | 0.750 | 458 | 6 at 0.780 V |
| ff_hot_low | 4 | 0.770 | 1.168 | -211 / -177 | -147 / -211 / -162 | 143 / 144 | 23.7 | 0.725 | 637 | 5 at 0.802 V |

The model bench prints estimates of the phase noise at 1 MHz offset at the LO from .noise. Over the five corners the bias network (the varactor level lines and the gate resistors) gives -124.5 to -125.7 dBc/Hz and a Leeson estimate of the tank with an assumed noise factor of 2 gives -119.2 to -121.3 dBc/Hz. Phase noise is not a row.

The wake bench takes the code nearest 2.44 GHz at 0.85 V and sets VCTRL from that code's estimated LO. input_p1db and lo_leakage are stretch rows. Both are met. The compress bench gave a transistor P1dB of +5.27 dBm at tt against the model's +5.02 dBm.

Four planted faults are listed as `[[fault]]` entries, and each was caught in the same run: the Q driver phases swapped in the schematic and the layout (quadrature, 179.97 to 179.99 degrees), the fixed tank capacitors drawn too large in the schematic and the layout (bank_centre_code, -1.35 at ss_cold), BIAS_EN and the count released from the first synchronizer flop (sequencer_checks, 12157 failures), and a missing tie via in the layout (LVS of lo_core).

`signoff/pending` lists what is not met or not done. The datasheet gives every row with its minimum, typical and maximum and the main curves. `doc/design_review.rst` lists every review finding with the run that covers it, and `doc/design_notes.md` keeps each design failure with its cause and fix. Outside CI, `make crossings` runs each block's bench at seven more crossings of the range and the tuning bench with 20 fF less and 50 fF more on each tank side, `make divider-sweep` sweeps the divider input from 4.0 to 6.5 GHz, and `make quad-mismatch` runs 300 samples. Their records are in `doc/crossings.md`, `doc/divider_sweep.md` and `doc/quad_mismatch.md`, and `doc/bench_times.md` gives the time of each bench. The crossings runs and the six tank-margin runs of the drawn tank met every row. They were made before the last change, which drew the channel-level MOS capacitors as larger fingers and cut the tank runs to 8 ns, and that change was run at the five locked corners only. The tightest row is the overlap of the chosen code with its neighbours, 107 MHz at ff_hot_highrc against 100 MHz. The 300-sample quadrature runs, the divider sweep and the record of the ten mismatch seeds were not repeated for this design. The 300-sample runs gave a sigma of 1.17 and 1.23 degrees against the plan's 1.0, which stands in `signoff/pending`. With the buffer extracted, the worst of the 30 CI samples is 2.37 degrees at ss_cold and 2.52 degrees at ss_cold_lowrc, inside the 5 degree limit.

`.ci/run` took 22.5 minutes on 8 cores and 134.0 CPU-minutes (user plus sys) in a clean clone with an empty HOME and nothing else running. `../shared/cpu-unit/measure` printed 53.1 s just after it, so that is 25.5 units of wall time and 151 units of CPU time, against 35 and 170. Earlier the same day the unit read 35.2 s, and a run of the design with a 150 mV band-edge bracket took 108.4 CPU-minutes, 185 units at that reading. The machine's speed moved by half within the day, so the margin under the budget is uncertain. The clone had no `../shared` beside it, so its lock check was not applicable, and `signoff lock` in the working tree passed. The extracted VCO and buffer make each tank run about 70% dearer than their schematics did. `doc/bench_times.md` gives the time of each bench and what each was cut to.

## Use

You need ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout, OpenROAD with its flow scripts in `$FLOW_HOME`, tclsh with tcllib, Python 3 with NumPy and Matplotlib, and `signoff`, the project's sign-off command. `signoff` is a required tool, and only a run whose last line is SIGNOFF PASS is signed off.

    .ci/run     # installs what is missing, then runs make test and prints signoff/pending
    make test   # measurement, model and script tests, then signoff run on each configuration in signoff/

`make` alone runs the whole-circuit wake bench at tt. `make crossings`, `make quad-mismatch` and `make divider-sweep` run the longer records outside CI, and `python3 scripts/plot_datasheet.py` makes the datasheet's plots from the last whole run.
