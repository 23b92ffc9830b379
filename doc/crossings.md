# Corner crossings

The locked corners hold every row at tt, ss_cold, ff_hot, ss_cold_lowrc and ff_hot_low. The range of process, supply, temperature and passives allows more combinations than those five, so each block's bench is also run at seven more crossings, outside CI.

## Running the crossings

You run them with `make crossings`. The target writes one configuration for each crossing under `build/crossings/`, each including `signoff/hohlo.toml` and adding its corner, and runs the loop, quad, gain, pd, bank, tune, wake and model benches there with `signoff sim --samples 0`, seven runs at a time. It then runs `scripts/tank_margin.tcl`, which runs the tuning bench with 20 fF less and with 50 fF more on each tank side (TANK_EXTRA_CAP) at ss_cold, ss_cold_lowrc and ff_hot. `make crossings CROSSING_BENCHES='tune wake'` runs only some benches. Each run's log is `build/crossings/BENCH.CROSSING.log`.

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

These come from one run of `make crossings` at the design of this page's README results, with lo_core simulated as its extracted layout and the other blocks as their schematics. Every locked row and every project row was met at every crossing.

Tuning, from the tune bench. The LO falls as VCTRL rises, so 2.480 GHz lies at the lower VCTRL. f_low and f_high are the lower and the higher LO at VCTRL = 0.2 and 1.6 V in the chosen code. The overlaps are those of the chosen code with the codes below and above it inside 0.4 to 1.4 V. Pushing is taken at the tank run nearest 2.44 GHz, with VDD 0.1 V above the crossing's, or 0.1 V below it at 1.98 V. The bias margin is the smaller drain-source voltage less saturation voltage of the mirror device and the ladder source.

| Crossing | Code | 2.480 GHz at (V) | 2.400 GHz at (V) | KVCO at 0.4 / 0.8 / 1.2 V (MHz/V) | Overlap below / above (MHz) | Pushing (MHz/V) | f_low / f_high (GHz) | Tank amplitude (V) | Varactor peak (V) | Band peak (V) | Bias margin (mV) | Header drop (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_highrc | 2 | 0.675 | 1.086 | -127 / -196 / -188 | 119 / 117 | 20.9 | 2.307 / 2.546 | 0.702 | 1.815 | 1.401 | 736 | 11.2 |
| tt_lowrc | 5 | 0.673 | 1.040 | -136 / -218 / -193 | 151 / 139 | 19.0 | 2.325 / 2.550 | 0.691 | 1.796 | 1.408 | 736 | 11.3 |
| ss_hot_low | 2 | 0.607 | 1.026 | -134 / -191 / -187 | 117 / 116 | 24.0 | 2.301 / 2.534 | 0.669 | 1.806 | 1.283 | 497 | 13.7 |
| ss_cold_high | 2 | 0.737 | 1.139 | -107 / -204 / -196 | 122 / 120 | 21.0 | 2.312 / 2.552 | 0.724 | 1.820 | 1.511 | 818 | 10.6 |
| ff_hot_lowhigh | 2 | 0.575 | 1.005 | -142 / -187 / -182 | 112 / 111 | 23.6 | 2.300 / 2.531 | 0.659 | 1.804 | 1.280 | 480 | 25.3 |
| ff_cold_high | 2 | 0.721 | 1.132 | -120 / -198 / -191 | 118 / 116 | 18.6 | 2.313 / 2.553 | 0.731 | 1.823 | 1.510 | 907 | 22.0 |
| ff_hot_highrc | 2 | 0.608 | 1.058 | -134 / -178 / -169 | 103 / 102 | 20.9 | 2.309 / 2.535 | 0.690 | 1.812 | 1.511 | 799 | 19.6 |

Bank centring, from the bank bench: the fractional band code that puts the LO at 2.44 GHz at VCTRL = 0.85 V.

| Crossing | tt_highrc | tt_lowrc | ss_hot_low | ss_cold_high | ff_hot_lowhigh | ff_cold_high | ff_hot_highrc |
|---|---|---|---|---|---|---|---|
| Centre code | 2.04 | 5.01 | 1.86 | 2.20 | 1.81 | 2.16 | 1.92 |

Wake-up, from the whole-circuit wake bench with the band code nearest 2.44 GHz at 0.85 V and the VCTRL that the bench sets for it. The level error is the filtered varactor level at LO_READY less its ladder level, the larger of VVAR1 and VVAR2.

| Crossing | Code | VCTRL (V) | LO (GHz) | Ready (ns) | Swing (%) | Quadrature (deg) | VB error (mV) | Level error (mV) | Gate peak (V) | RSTI peak (V) | LO_READY low (mV) | IBIAS headroom (mV) | Reset current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_highrc | 2 | 0.863 | 2.442 | 188.6 | 100.5 | 0.028 | 7.8 | -1.1 | 1.560 | 1.779 | -37.1 | 809 | 12.82 |
| tt_lowrc | 5 | 0.854 | 2.439 | 188.6 | 99.4 | 0.087 | 4.3 | -1.0 | 1.521 | 1.787 | -37.4 | 809 | 12.95 |
| ss_hot_low | 2 | 0.805 | 2.441 | 188.7 | 95.1 | 0.000 | 15.4 | -5.6 | 1.411 | 1.605 | -38.0 | 601 | 10.31 |
| ss_cold_high | 2 | 0.919 | 2.442 | 188.6 | 100.9 | 0.048 | 7.7 | -1.2 | 1.735 | 1.963 | -42.1 | 977 | 13.57 |
| ff_hot_lowhigh | 2 | 0.784 | 2.440 | 188.6 | 97.3 | 0.002 | 8.9 | -3.3 | 1.344 | 1.566 | -30.0 | 643 | 11.73 |
| ff_cold_high | 2 | 0.905 | 2.443 | 188.6 | 98.8 | 0.056 | 6.8 | -1.0 | 1.655 | 1.896 | -30.0 | 1017 | 15.38 |
| ff_hot_highrc | 2 | 0.822 | 2.441 | 188.6 | 97.8 | 0.024 | 7.2 | -1.6 | 1.542 | 1.915 | -25.0 | 999 | 15.47 |

Blocks and the model. The quad gate and RSTI peaks come from the quad bench with VDD at 1.98 V at each crossing. The noise figures are estimates from .noise at 1 MHz offset at the LO: the bias network (the varactor level lines and the gate resistors, without the VCTRL source) and a Leeson estimate of the tank with an assumed noise factor of 2.

| Crossing | Loop margin (deg) | Quadrature error (deg) | Duty of GI (%) | I/Q overlap (%) | Quad gate peak (V) | RSTI peak at 1.98 V (V) | Conversion gain (dB) | I/Q mismatch (dB) | Power-down current (uA) | Model error (%) | P1dB (dBm) | Bias-network noise, estimate (dBc/Hz) | Leeson, estimate (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_highrc | 95.5 | 0.022 | 52.8 | 28.3 | 1.742 | 1.954 | -3.67 | 0.016 | 0.0064 | 0.09 | 5.2 | -124.9 | -119.9 |
| tt_lowrc | 92.1 | 0.087 | 53.0 | 28.4 | 1.698 | 1.960 | -3.68 | 0.005 | 0.0064 | 0.14 | 4.8 | -124.8 | -119.4 |
| ss_hot_low | 87.6 | 0.004 | 56.7 | 32.3 | 1.729 | 1.956 | -4.31 | 0.043 | 0.0075 | 0.07 | 2.1 | -124.7 | -118.7 |
| ss_cold_high | 93.4 | 0.050 | 52.5 | 28.0 | 1.802 | 1.960 | -3.61 | 0.013 | 0.0055 | 0.12 | 6.9 | -125.2 | -120.8 |
| ff_hot_lowhigh | 98.5 | 0.003 | 54.4 | 29.9 | 1.657 | 1.904 | -3.87 | 0.012 | 0.1794 | 0.07 | 2.1 | -124.8 | -118.7 |
| ff_cold_high | 99.9 | 0.045 | 50.7 | 26.2 | 1.719 | 1.893 | -3.38 | 0.002 | 0.0085 | 0.13 | 8.0 | -125.3 | -121.0 |
| ff_hot_highrc | 99.7 | 0.007 | 51.6 | 27.1 | 1.657 | 1.904 | -3.61 | 0.001 | 0.3843 | 0.07 | 5.6 | -124.9 | -119.0 |

## Tank margin

`scripts/tank_margin.tcl` takes 20 fF from each tank node or adds 50 fF to it, against the coil's 56 fF and the 40 fF a side of wiring estimate, and runs the tuning bench at three corners. The runs were made with the design of the results above.

| Corner | Tank side (fF) | Code | 2.480 GHz at (V) | 2.400 GHz at (V) | Span (V) | KVCO at 2.480 / 2.400 (MHz/V) | Overlap below / above (MHz) | f_low / f_high (GHz) | Code estimate | Tank amplitude (V) | Varactor peak (V) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_cold | -20 | 2 | 0.818 | 1.191 | 0.373 | -220 / -213 | 137 / 134 | 2.321 / 2.575 | 2.42 | 0.702 | 1.814 |
| ss_cold_lowrc | -20 | 5 | 0.823 | 1.159 | 0.336 | -242 / -220 | 169 / 156 | 2.346 / 2.584 | 5.65 | 0.693 | 1.795 |
| ff_hot | -20 | 5 | 0.712 | 1.108 | 0.396 | -203 / -188 | 138 / 126 | 2.341 / 2.562 | 5.21 | 0.682 | 1.794 |
| ss_cold | +50 | 1 | 0.772 | 1.148 | 0.376 | -220 / -214 | 141 / 125 | 2.314 / 2.564 | 1.25 | 0.728 | 1.822 |
| ss_cold_lowrc | +50 | 4 | 0.666 | 1.009 | 0.343 | -233 / -233 | 153 / 154 | 2.314 / 2.543 | 3.98 | 0.693 | 1.796 |
| ff_hot | +50 | 3 | 0.836 | 1.240 | 0.404 | -211 / -161 | 142 / 124 | 2.363 / 2.591 | 3.61 | 0.730 | 1.807 |

Every tuning row holds in all six runs. With 20 fF less a side the chosen code stays the same at ss_cold and ss_cold_lowrc and the band moves up in VCTRL by about 0.11 V, and at ff_hot the bench takes code 5 in place of 4. With 50 fF more a side the chosen code drops by one at each corner, and the band stays at least 0.16 V inside the window.

## What the crossings show

- The tightest project row is tune_code_overlap at ff_hot_highrc, where the chosen code overlaps its neighbours by 102 and 103 MHz against the 100 MHz that the row holds. The smaller overlap of each high-R and high-C crossing lies between 102 and 120 MHz, against 139 MHz at tt_lowrc.
- The bank centre code runs from 1.81 (ff_hot_lowhigh) to 5.01 (tt_lowrc), so a code is spare at both ends of the bank at every crossing.
- The VCO header drops at most 25.3 mV (ff_hot_lowhigh), and the varactor bias devices keep at least 480 mV above their saturation voltage.
- The smallest wake swing is 95.1% at ss_hot_low, with a VB error of 15.4 mV against 30 mV and 601 mV of IBIAS headroom.
- RSTI peaks at 1.963 V at ss_cold_high in the wake bench and at 1.960 V in the quad bench at 1.98 V, below the 1.98 V device maximum.
- The model agreed with the transistors within 0.14% (tt_lowrc).
