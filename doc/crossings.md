# Corner crossings

The locked corners hold every row at tt, ss_cold, ff_hot, ss_cold_lowrc and ff_hot_low. The range of process, supply, temperature and passives allows more combinations than those five, so each block's shortest bench is also run at seven more crossings, outside CI.

## Running the crossings

You run them with `make crossings`. The target writes `build/crossings/crossings.toml`, which includes `signoff/hohlo.toml` and adds the corners below, and runs the loop, quad, gain, pd, tune and wake benches at all twelve corners. Each bench's log is written to `build/crossings/`.

| Crossing | Process | VDD (V) | Temperature (C) | R and C |
|---|---|---|---|---|
| tt_highrc | tt | 1.80 | 27 | high |
| tt_lowrc | tt | 1.80 | 27 | low |
| ss_hot_low | ss | 1.62 | 85 | high |
| ss_cold_high | ss | 1.98 | -20 | high |
| ff_hot_lowhigh | ff | 1.62 | 85 | high |
| ff_cold_high | ff | 1.98 | -20 | high |
| ff_hot_highrc | ff | 1.98 | 85 | high |

## Results of the final design

These come from the last run of `make crossings`, with lo_core simulated as its extracted layout and the other blocks as their schematics. The loop, quad and gain benches finished in that run. Every row was met at every crossing.

| Crossing | Loop margin (deg) | Quadrature error (deg) | Conversion gain (dB) | I/Q mismatch (dB) |
|---|---|---|---|---|
| tt_highrc | 95.5 | 0.014 | -3.73 | 0.092 |
| tt_lowrc | 92.1 | 0.080 | -3.72 | 0.018 |
| ss_hot_low | 87.6 | 0.055 | -4.35 | 0.053 |
| ss_cold_high | 93.4 | 0.037 | -3.68 | 0.096 |
| ff_hot_lowhigh | 98.5 | 0.017 | -3.93 | 0.085 |
| ff_cold_high | 99.9 | 0.038 | -3.41 | 0.045 |
| ff_hot_highrc | 99.7 | 0.009 | -3.65 | 0.077 |

The pd bench runs at ff_hot alone, because its row names that corner, and gave 0.377 uA.

## Earlier run, tune and wake

The tune and wake benches were run at the same crossings earlier, on the schematic alone, before the latch reset was changed to equalize the outputs and before the fixed tank capacitance was raised. Every row was met there, but the quad-gate peak, which the wake bench printed and no row held yet, reached 2.17 V at ss_cold_high and 2.08 V at ff_cold_high, above the 1.98 V maximum. That miss led to the equalizing reset, after which a wake run at ss_cold_high gave 1.80 V on the schematic. The row wake_gate_stress now holds the peak at the five locked corners. The ss_cold_high case is not yet a row of its own and stands in `signoff/pending`. In the same earlier run the smallest wake swing was 97.3% (ff_hot_low), the least IBIAS headroom 601 mV (ss_hot_low), and the tune bench met both tuning edges at every crossing, with code 7 chosen at ss_cold_lowrc, ff_hot_low and tt_lowrc. Raising the fixed tank capacitance moved those corners to code 5, so code 7 is spare again at the five locked corners. The tune and wake benches of the final design have not yet been run at the seven crossings.
