# Bench times

CI runs every bench at every corner of its rows, so the time of one run sets what the whole check costs. Machines differ by three times or more in how fast ngspice runs, so each time is also given in CPU time units. A unit is the CPU time of the fixed ring-oscillator run of the project's CPU time unit, on the same machine. On the machine used for these figures that run took `cpu_unit_s` = 33.5 s. The whole `.ci/run` must take at most 170 units of CPU time (user plus sys) and 35 units of wall time on 8 cores.

## Time of each bench

The table gives the CPU time (user plus sys) of one run of each bench at ss_cold, from `time signoff sim signoff/hohlo.toml BENCH --corner ss_cold --samples 0`, with lo_core extracted and the other blocks as schematics. The times now were taken with KLU, except the compression bench's, which was timed before KLU was switched on. Up to six simulations shared the machine, so a figure can read 10 to 20% high. The times before come from the same command on the design before these changes.

| Bench | Runs in CI | Before (s) | Now (s) | Now (units) | What the run holds now |
|---|---|---|---|---|---|
| wake | 5 | 360 | 197 | 5.9 | Two tank runs for the band code, then 266 ns of the whole circuit with the sequencer, PD released at 31.4 ns |
| tune | 5 | 243 | 249 | 7.2 | Codes 0 and 7, then 14 to 20 tank runs of 10 ns: the chosen code's band edges and window ends, the window ends of both neighbours, one run at the raised supply, and one operating point |
| model | 5 | 146 | 129 | 3.7 | Block simulations with one varactor ramp a side, the fit, two tank runs and one .noise deck |
| compress | 1 (tt) | 241 | 191 | 5.7 | Four gain runs and the model's quad blocks, run at tt |
| bank | 5, and 5 for the tank-capacitor fault | 44 | 31 | 0.9 | Codes 0 and 7 at VCTRL = 0.85 V |
| gain | 5 | 63 | 38 | 1.1 | 120 ns of the LO chain with RF, started settled |
| quad, nominal | 6 | 31 | 25 | 0.7 | 78 ns of the LO chain with the whole enable sequence |
| quad, mismatch sample | 60 | 25 | 14 | 0.4 | 38 ns of the LO chain, started settled |
| leak | 5 | 29 | 12 | 0.4 | 32 ns of the LO chain, started settled |
| pd | 5 | 21 | 13 | 0.4 | 126 ns of the whole circuit in power-down, sequencer as transistors |
| core_quad | 3 | 14 | 13 | 0.4 | 45 ns of lo_core alone, in `signoff/lo_core.toml` |
| loop | 5 | 2 | 2 | 0.1 | AC of one driver stage |

The flow (about 80 s), the sequencer bench, the layout, extraction and the checks of the two configurations add a few units. The planted faults rerun their rows at every corner: the Q phase swap runs five nominal quad runs, and the tank-capacitor fault five bank runs.

The tune and model rows were timed again after the varactor bias change, the two benches running side by side on an otherwise idle machine whose CPU time unit was then 34.6 s. The tune bench grew by the runs that the overlap, the KVCO points and the pushing take, and the model bench lost 14 of its 15 varactor ramps. The whole `.ci/run` of that design took 14.3 minutes of wall time and 86.0 CPU-minutes in a clean clone, 24.8 and 149 units.

## Drawn VCO and buffer

The VCO and the buffer have their own configurations, each with one bench at tt, ss_cold and ff_hot. At ss_cold, with the crossings running beside it, `signoff sim` took 19.4 s of CPU for the VCO bench (one 10 ns tank run with the extracted VCO, buffer and lo_core) and 4.3 s for the buffer bench (5.1 ns of the extracted buffer into the extracted core), both including signoff's own set-up. Each configuration also checks DRC, LVS and extraction of every drawn block that its bench holds. The benches of `signoff/hohlo.toml` now hold the extracted VCO and buffer. Their capacitors add no nodes to the tank runs, but the extraction gives each finger its own device, 175 in the VCO where the schematic has 17 with multipliers. A tank run at ss_cold (tune bench deck, band code 1 at VCTRL 0.4 V, ngspice alone on a lightly loaded machine) took 14.9 s of CPU with the VCO and buffer extracted, 10.1 s with the VCO as its schematic and 8.8 s with both as schematics. The first clean-clone `.ci/run` with the drawn blocks took 114.7 CPU-minutes, over the budget, so the channel-level MOS capacitors were drawn as 8 larger fingers in place of 32 and the tank runs were cut to 8 ns. In `signoff sim` runs at ss_cold with four others beside them, with a 150 mV band-edge bracket that was later taken back to 80 mV, the tune bench then took 343 s of CPU, the wake bench 236 s, the model bench 157 s and the bank bench 35 s. The earlier rows of the table above were timed before the VCO was drawn.

## What was cut

Every tank run (tune, bank, model and the wake bench's code choice) starts from the operating point with the chain enabled. The tank is started by a short current pulse in place of its noise, whose random steps had set a breakpoint every 10 ps, and the run stopped at 10 ns with a 2 ns window. With the VCO drawn it stops at 8 ns with the window from 6 ns. The step went from 4 to 2 ps, because the trapezoidal rule reads an oscillator low by about (w h)^2 / 12, and at 4 ps halving the step moved the band edges by more than a tenth of their margin.

The quadrature bench's mismatch samples, the gain bench and the leakage bench start from the operating point with the bias and the VCO rail on and the divider in reset, and release the divider at 1 ns. A mismatch sample stops at 38 ns, because VB settles with a time constant near 17 ns after the release. The nominal quadrature runs keep the whole enable sequence, which the gate and RSTI peaks need. The deck tells a mismatch sample from the MC_MM_SWITCH parameter that signoff sets.

The wake bench takes its operating point in power-down, which holds still, so PD now falls after the second CLK32 edge, at 31.4 ns in place of 125 ns. The tank's noise kick starts 1 ns before VCO_EN, at the same density at 4.88 GHz (0.64 uA over 50 ps steps in place of 1.3 uA over 10 ps). The maximum step is 100 ps, so the step grows in power-down and while the bias settles, and a source that drives nothing sets a breakpoint every 9.973 ps from the CLK32 edge that raises LO_READY, where the LO figures are read. The run ends 46 ns after LO_READY. The tail current at the DIV_RST fall is now averaged over one LO cycle, because it ripples by about 3% at twice the VCO frequency and a single sample read the VCO's phase. This moved tail_rst_pct at ss_cold from 100.76% to 100.00% on the same waveform.

Both configurations solve every run with KLU. It took 10 to 40% off the quadrature, gain, leakage, pd and tank runs that were timed with and without it, and left their figures the same to the printed digit. The wake bench gave the same figures with KLU, but it was not timed with and without it under the same load.

## Half step and longer run

These records were made on the design before the varactor bias change and were not repeated for it. For each changed bench, a run with half the maximum step and a somewhat longer run were compared with the bench as it now stands, at ss_cold. The runs are `signoff sim` runs with lo_core extracted and the tank, bias and buffer as schematics, and the compression figures are at tt. Each figure must move by less than a tenth of its margin to the limit.

| Figure (row) | Limit | Now | Half step | Longer | Tenth of margin |
|---|---|---|---|---|---|
| tune.vctrl_2400_v (tune_band_low_control) | min 0.4 V | 0.4579 | 0.4554 | 0.4601 | 0.0058 |
| tune.vctrl_2480_v (tune_band_high_control) | max 1.4 V | 0.7933 | 0.7911 | 0.7947 | 0.061 |
| tune.vctrl_span_v (tune_band_span) | min 0.3 V | 0.3355 | 0.3357 | 0.3346 | 0.0035 |
| tune.f_low_ghz (tuning_low_edge) | max 2.4 GHz | 2.3399 | 2.3404 | 2.3396 | 0.0060 |
| tune.f_high_ghz (tuning_high_edge) | min 2.48 GHz | 2.5526 | 2.5533 | 2.5525 | 0.0073 |
| tune.code (tune_spare_codes) | 1 to 6 | 1 | 1 | 1 | unchanged |
| tune.tank_amplitude_v (tank_amplitude_drive) | min 0.55 V | 0.7740 | 0.7740 | 0.7724 | 0.022 |
| tune.varactor_peak_v (varactor_stress) | max 1.98 V | 1.5070 | 1.5070 | 1.5066 | 0.047 |
| tune.band_peak_v (band_switch_stress) | max 1.98 V | 1.2696 | 1.2696 | 1.2687 | 0.071 |
| bank.centre_code (bank_centre_code) | 1 to 6 | 1.6655 | 1.6739 | 1.6637 | 0.067 |
| model.fdiv_err_pct (model_agreement) | max 1% | 0.0737 | 0.0509 | 0.0950 | 0.093 |
| quad.err_deg (quadrature) | max 3 deg | 0.0823 | 0.0825 | 0.0854 | 0.292 |
| quad.err_deg, sample 1, settled start (quadrature_mismatch) | max 5 deg | 0.5721 | 0.5683 | 0.5731 | 0.443 |
| quad.gate_peak_v at 1.98 V (quad_gate_stress_high_supply) | max 1.98 V | 1.8031 | 1.8043 | 1.8031 | 0.0177 |
| quad.rsti_peak_v at 1.98 V (rsti_stress_high_supply) | max 1.98 V | 1.9598 | 1.9604 | 1.9598 | 0.0020 |
| gain.conv_db (conversion_gain) | min -6 dB | -3.6002 | -3.6003 | -3.5898 | 0.240 |
| gain.iq_mismatch_db (iq_gain_mismatch) | max 0.5 dB | 0.0084 | 0.0083 | 0.0009 | 0.049 |
| leak.lo_rf_dbm (lo_leakage) | max -50 dBm | -58.44 | -58.45 | -58.56 | 0.84 |
| compress.p1db_diff_db at tt (compression_model_agreement) | -1 to 1 dB | -0.273 | -0.283 | -0.243 | 0.073 |
| wake.ready_ns (wake_time) | max 250 ns | 188.713 | 188.714 | 188.713 | 6.13 |
| wake.swing_pct (wake_swing) | min 90% | 98.212 | 98.215 | 98.212 | 0.82 |
| wake.quad_err_deg (wake_quadrature) | max 10 deg | 0.0863 | 0.0863 | 0.0863 | 0.99 |
| wake.idd_ma (active_current, read here at ss_cold) | max 16 mA | 9.6575 | 9.6583 | 9.6574 | 0.63 |
| wake.f_lo_ghz (wake_lo_in_band) | 2.4 to 2.48 GHz | 2.44645 | 2.44812 | 2.44645 | 0.0034 |
| wake.tail_rst_pct (wake_tail_settled) | 95 to 105% | 100.006 | 100.002 | 100.004 | 0.50 |
| wake.vb_err_mv (wake_vb_settled) | -30 to 30 mV | 9.31 | 9.15 | 10.22 | 2.07 |
| wake.gate_peak_v (wake_gate_stress) | max 1.98 V | 1.5431 | 1.5425 | 1.5431 | 0.044 |
| wake.ready_low_mv (wake_ready_undershoot) | min -100 mV | -42.79 | -43.03 | -42.79 | 5.7 |
| wake.ibias_headroom_mv (ibias_headroom) | min 400 mV | 619.84 | 619.84 | 619.84 | 22.0 |

The half-step tank runs took 1 ps steps, and the longer ones ran to 14 ns with the same 2 ns window. The half-step LO chain runs took 4 ps steps. The half-step wake run set its breakpoints every 4.987 ps, kicked the tank at 25 ps steps with the same noise density and held a 2.3 ps maximum step over the whole run, and the longer one ran 30 ns past the end. The wake bench before these changes gave the same figures within these bounds at ss_cold (LO 2.4461 GHz, VB 9.30 mV, swing 98.20%). The longer runs went to 90 ns for the nominal quadrature run, 50 ns for a mismatch sample, a 40 to 140 ns window for the gain and compression runs, and a 33.6 to 50 ns window for the leakage run.

The benches before these changes read some figures differently, because they had not settled or took coarser steps. At ss_cold the old tank runs put 2.400 GHz at 0.4650 V and 2.480 GHz at 0.7995 V, about 7 mV above the 1 ps runs, and model_agreement read 0.142%. The old gain bench gave -3.6063 dB with 0.0237 dB of I/Q mismatch, the old leakage bench -58.40 dBm, and the old compression window -0.365 dB at tt. The same settled gain run read over the old 60 to 160 ns window gives a transistor P1dB of 5.207 dBm, against 5.244 dBm over the new window and 5.336 dBm from the old deck, so the old window was still settling.

## Settled start against the whole sequence

Each mismatch sample of the quadrature bench starts settled. On seeds 1 to 10 at ss_cold, the error of the settled start was compared with the whole enable sequence stopped at 78 ns and run to 120 ns.

| Sample | Whole sequence, 78 ns (deg) | Settled start (deg) | Difference (deg) | Whole sequence, 120 ns, skew (deg) | Settled start minus 120 ns (deg) |
|---|---|---|---|---|---|
| 1 | 0.5622 | 0.5721 | +0.0099 | +0.5728 | -0.0007 |
| 2 | 0.7376 | 0.7367 | -0.0009 | +0.7364 | +0.0003 |
| 3 | 0.6713 | 0.6732 | +0.0019 | -0.6708 | -0.0024 |
| 4 | 0.2738 | 0.2489 | -0.0249 | +0.2552 | -0.0063 |
| 5 | 1.6451 | 1.6364 | -0.0087 | -1.6339 | -0.0025 |
| 6 | 1.1564 | 1.1572 | +0.0007 | -1.1541 | -0.0031 |
| 7 | 0.6864 | 0.6520 | -0.0344 | +0.6562 | -0.0042 |
| 8 | 0.8339 | 0.8453 | +0.0114 | +0.8469 | -0.0016 |
| 9 | 1.1115 | 1.1070 | -0.0044 | +1.1086 | -0.0016 |
| 10 | 0.0853 | 0.0793 | -0.0060 | +0.0864 | -0.0071 |

Every sample lies within 0.035 degree of the 78 ns run, inside the 0.05 degree allowed, and within 0.008 degree of the 120 ns run. The 78 ns runs themselves lie up to 0.030 degree from their 120 ns value. The differences in err_deg and in the signed skew are the same, because no sample changes sign. At ss_cold_lowrc samples 1 and 2 lie 0.0011 and 0.0009 degree from the whole sequence.

## Whole check

`.ci/run` in a clean clone with an empty HOME and nothing else running took 14.1 minutes on 8 cores and 79.5 CPU-minutes (78.2 user and 1.3 sys), on the machine whose CPU time unit is 33.5 s. That is 25.2 units of wall time and 142 units of CPU time, against 35 and 170. The spec check of signoff/hohlo.toml took 709 s, its three planted faults 82 s, and signoff/lo_core.toml about 30 s. The last recorded run before these changes took 20.4 minutes and 122.6 CPU-minutes.

On a two-core machine like this one the check would need about 40 minutes, inside the 120 minutes of CI. The drawn VCO, buffer and coil will make every tank run slower, so the remaining 28 units of CPU time are the room they have.
