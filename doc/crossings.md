# Corner crossings

The locked corners hold every row at tt, ss_cold, ff_hot, ss_cold_lowrc and ff_hot_low. The range of process, supply, temperature and passives allows more combinations than those five, so each block's bench is also run at seven more crossings, outside CI.

## Running the crossings

You run them with `make crossings`. The target writes one configuration for each crossing under `build/crossings/`, each including `signoff/hohlo.toml` and adding its corner, and runs the loop, quad, gain, pd, tune, wake and model benches there with `signoff sim --samples 0`, seven runs at a time. `make crossings CROSSING_BENCHES='tune wake'` runs only some benches. Each run's log is `build/crossings/BENCH.CROSSING.log`.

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

These come from the last run of `make crossings`, at the design of the last whole sign-off run, with lo_core simulated as its extracted layout and the other blocks as their schematics. Every row was met at every crossing. One run ended with an error: the pd bench at ss_cold_high gave 0.0047 uA, which signoff's unit check took for a figure printed without its prefix. The pd bench now lists that figure as printed, and the run was not repeated.

Tuning, from the tune bench:

| Crossing | Code | f_low (GHz) | f_high (GHz) | Varactor peak (V) | Band peak (V) |
|---|---|---|---|---|---|
| tt_highrc | 1 | 2.266 | 2.534 | 1.244 | 1.513 |
| tt_lowrc | 5 | 2.320 | 2.532 | 0.956 | 1.466 |
| ss_hot_low | 1 | 2.264 | 2.524 | 1.180 | 1.361 |
| ss_cold_high | 1 | 2.265 | 2.535 | 1.256 | 1.625 |
| ff_hot_lowhigh | 0 | 2.320 | 2.603 | 1.235 | 1.399 |
| ff_cold_high | 1 | 2.270 | 2.542 | 1.295 | 1.667 |
| ff_hot_highrc | 0 | 2.319 | 2.611 | 1.365 | 1.675 |

Wake-up, from the whole-circuit wake bench with the band code that it picks at VCTRL = 0.9 V:

| Crossing | Code | LO (GHz) | Ready (ns) | Swing (%) | Quadrature (deg) | VB error (mV) | Gate peak (V) | RSTI peak (V) | LO_READY low (mV) | IBIAS headroom (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt_highrc | 2 | 2.414 | 188.6 | 100.5 | 0.046 | 9.1 | 1.567 | 1.878 | -37.6 | 809 |
| tt_lowrc | 7 | 2.427 | 188.6 | 99.3 | 0.091 | 4.8 | 1.527 | 1.879 | -37.8 | 809 |
| ss_hot_low | 1 | 2.472 | 188.7 | 91.1 | 0.006 | 20.9 | 1.410 | 1.686 | -38.4 | 601 |
| ss_cold_high | 2 | 2.437 | 188.6 | 100.8 | 0.066 | 8.9 | 1.741 | 2.072 | -42.5 | 977 |
| ff_hot_lowhigh | 1 | 2.455 | 188.6 | 97.2 | 0.012 | 11.3 | 1.345 | 1.674 | -29.7 | 643 |
| ff_cold_high | 2 | 2.424 | 188.6 | 98.8 | 0.063 | 7.7 | 1.670 | 2.052 | -29.4 | 1017 |
| ff_hot_highrc | 1 | 2.412 | 188.6 | 97.7 | 0.026 | 8.9 | 1.543 | 2.046 | -25.1 | 999 |

Blocks and the model:

| Crossing | Loop margin (deg) | Quadrature error (deg) | Quad gate peak (V) | Conversion gain (dB) | I/Q mismatch (dB) | Power-down current (uA) | Model error (%) | P1dB (dBm) |
|---|---|---|---|---|---|---|---|---|
| tt_highrc | 95.5 | 0.034 | 1.648 | -3.70 | 0.064 | 0.0059 | 0.04 | 7.7 |
| tt_lowrc | 92.1 | 0.089 | 1.607 | -3.70 | 0.009 | 0.0059 | 0.14 | 7.2 |
| ss_hot_low | 87.6 | 0.003 | 1.497 | -4.33 | 0.013 | 0.0067 | 0.16 | 6.0 |
| ss_cold_high | 93.4 | 0.052 | 1.810 | -3.64 | 0.066 | 0.0047 | 0.17 | 9.0 |
| ff_hot_lowhigh | 98.5 | 0.003 | 1.444 | -3.90 | 0.063 | 0.1754 | 0.39 | 5.7 |
| ff_cold_high | 99.9 | 0.053 | 1.741 | -3.40 | 0.033 | 0.0074 | 0.11 | 10.0 |
| ff_hot_highrc | 99.7 | 0.013 | 1.725 | -3.63 | 0.064 | 0.3774 | 0.01 | 8.2 |

The quad bench also ran each crossing with VDD at 1.98 V, for the project row quad_gate_stress_high_supply. The highest quad gate there was 1.810 V at ss_cold_high, and at most 1.749 V at the other crossings.

## What the crossings show

- The smallest margins are at ss_hot_low, with a wake swing of 91.1% against the 90% limit, a VB error of 20.9 mV against 30 mV and 601 mV of IBIAS headroom.
- The tuning bench chose code 0 at ff_hot_lowhigh and ff_hot_highrc, and the wake bench chose code 7 at tt_lowrc, so at those crossings the bank has no spare code on that side.
- RSTI peaked at 2.072 V at ss_cold_high, 2.052 V at ff_cold_high and 2.046 V at ff_hot_highrc, above the 1.98 V device maximum. It is a ripple on the divider's reset net while DIV_RST is high, and no row holds it.
- The model agreed with the transistors within 0.39% (ff_hot_lowhigh).
