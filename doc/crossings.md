# Corner crossings

The locked corners hold every row at tt, ss_cold, ff_hot, ss_cold_lowrc and ff_hot_low. The range of process, supply, temperature and passives allows more combinations than those five, so each block's bench is also run at seven more crossings, outside CI.

## Running the crossings

You run them with `make crossings`. The target writes one configuration for each crossing under `build/crossings/`, each including `signoff/hohlo.toml` and adding its corner (`build/crossings/CROSSING.hohlo.toml`), and runs the loop, quad, gain, pd, bank, tune, wake and model benches there with `signoff sim --samples 0`, seven runs at a time. It also writes one configuration for each crossing that includes `signoff/vco.toml` or `signoff/buffer.toml`, for the VCO and buffer benches. It then runs `scripts/tank_margin.tcl`, which runs the tuning bench with 20 fF less and with 50 fF more on each tank side (TANK_EXTRA_CAP) at ss_cold, ss_cold_lowrc and ff_hot. `make crossings CROSSING_BENCHES='tune wake'` runs only some benches, but the tank-margin runs follow every time. Each run's log is `build/crossings/BENCH.CROSSING.log`.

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

These come from two runs of `make crossings` with the VCO, the buffer and lo_core simulated as their extracted layouts and the bias block, the headers and the coil as their schematics. The bank, tune, wake, model and VCO benches ran at the design of this page's README results. The loop, quad, gain, pd and buffer benches ran in the first run, whose VCO still had 5.6 um bank units and 4.65 um fixed capacitors. Those benches hold no tank, except pd, which holds the whole circuit in power-down, so the later change does not bear on them, but they were not run again. Every locked row and every project row was met at every crossing. Both runs came before the last change, which drew the channel-level MOS capacitors as 8 fingers of 20 by 20 um in place of 32 of 10 by 10 um, and stopped the tank runs at 8 ns in place of 10 ns. That change was run at the five locked corners only.

Tuning, from the tune bench. The LO falls as VCTRL rises, so 2.480 GHz lies at the lower VCTRL. f_low and f_high are the lower and the higher LO at VCTRL = 0.2 and 1.6 V in the chosen code. The overlaps are those of the chosen code with the codes below and above it inside 0.4 to 1.4 V. Pushing is taken at the tank run nearest 2.44 GHz, with VDD 0.1 V above the crossing's, or 0.1 V below it at 1.98 V. The bias margin is the smaller drain-source voltage less saturation voltage of the mirror device and the ladder source.

| Crossing | Code | 2.480 GHz at (V) | 2.400 GHz at (V) | KVCO at 0.4 / 0.8 / 1.2 V (MHz/V) | Overlap below / above (MHz) | Pushing (MHz/V) | f_low / f_high (GHz) | Tank amplitude (V) | Varactor peak (V) | Band peak (V) | Bias margin (mV) | Header drop (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_highrc | 2 | 0.549 | 0.987 | -129 / -183 / -181 | 121 / 127 | 18.8 | 2.295 / 2.519 | 0.741 | 1.824 | 1.380 | 736 | 11.2 |
| tt_lowrc | 5 | 0.708 | 1.086 | -130 / -213 / -182 | 156 / 148 | 19.5 | 2.335 / 2.556 | 0.751 | 1.810 | 1.378 | 736 | 11.3 |
| ss_hot_low | 1 | 0.826 | 1.241 | -124 / -191 / -192 | 134 / 119 | 36.2 | 2.342 / 2.575 | 0.780 | 1.836 | 1.264 | 497 | 13.7 |
| ss_cold_high | 2 | 0.634 | 1.056 | -103 / -199 / -186 | 124 / 129 | 19.4 | 2.302 / 2.527 | 0.769 | 1.830 | 1.496 | 818 | 10.6 |
| ff_hot_lowhigh | 1 | 0.777 | 1.204 | -134 / -188 / -185 | 131 / 115 | 24.1 | 2.336 / 2.568 | 0.749 | 1.828 | 1.252 | 480 | 25.3 |
| ff_cold_high | 2 | 0.590 | 1.023 | -117 / -186 / -181 | 121 / 126 | 16.9 | 2.298 / 2.524 | 0.759 | 1.828 | 1.488 | 907 | 22.0 |
| ff_hot_highrc | 1 | 0.818 | 1.267 | -127 / -178 / -178 | 122 / 107 | 28.9 | 2.346 / 2.572 | 0.779 | 1.836 | 1.482 | 799 | 19.6 |

Bank centring, from the bank bench: the fractional band code that puts the LO at 2.44 GHz at VCTRL = 0.85 V.

| Crossing | tt_highrc | tt_lowrc | ss_hot_low | ss_cold_high | ff_hot_lowhigh | ff_cold_high | ff_hot_highrc |
|---|---|---|---|---|---|---|---|
| Centre code | 1.82 | 5.36 | 1.60 | 2.07 | 1.44 | 1.94 | 1.58 |

Wake-up, from the whole-circuit wake bench with the band code nearest 2.44 GHz at 0.85 V and the VCTRL that the bench sets for it. The level error is the filtered varactor level at LO_READY less its ladder level, the larger of VVAR1 and VVAR2.

| Crossing | Code | VCTRL (V) | LO (GHz) | Ready (ns) | Swing (%) | Quadrature (deg) | VB error (mV) | Level error (mV) | Gate peak (V) | RSTI peak (V) | LO_READY low (mV) | IBIAS headroom (mV) | Reset current (mA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_highrc | 2 | 0.802 | 2.432 | 188.6 | 100.5 | 0.065 | 7.7 | -1.1 | 1.559 | 1.783 | -37.4 | 809 | 12.81 |
| tt_lowrc | 5 | 0.914 | 2.434 | 188.6 | 99.4 | 0.127 | 4.3 | -0.9 | 1.519 | 1.785 | -37.5 | 809 | 12.95 |
| ss_hot_low | 2 | 0.750 | 2.431 | 188.7 | 95.3 | 0.016 | 15.1 | -6.2 | 1.411 | 1.605 | -38.3 | 601 | 10.32 |
| ss_cold_high | 2 | 0.868 | 2.433 | 188.6 | 100.9 | 0.098 | 7.7 | -1.1 | 1.735 | 1.957 | -42.2 | 977 | 13.56 |
| ff_hot_lowhigh | 1 | 0.966 | 2.442 | 188.6 | 97.3 | 0.022 | 9.1 | -3.9 | 1.342 | 1.566 | -30.0 | 643 | 11.73 |
| ff_cold_high | 2 | 0.836 | 2.433 | 188.6 | 98.8 | 0.110 | 6.9 | -0.9 | 1.656 | 1.907 | -29.9 | 1017 | 15.37 |
| ff_hot_highrc | 2 | 0.741 | 2.429 | 188.6 | 97.8 | 0.061 | 7.2 | -1.6 | 1.540 | 1.913 | -24.9 | 999 | 15.46 |

Blocks and the model. The quad gate and RSTI peaks come from the quad bench with VDD at 1.98 V at each crossing. The noise figures are estimates from .noise at 1 MHz offset at the LO: the bias network (the varactor level lines and the gate resistors, without the VCTRL source) and a Leeson estimate of the tank with an assumed noise factor of 2. The model columns come from the second run.

| Crossing | Loop margin (deg) | Quadrature error (deg) | Duty of GI (%) | I/Q overlap (%) | Quad gate peak (V) | RSTI peak at 1.98 V (V) | Conversion gain (dB) | I/Q mismatch (dB) | Power-down current (uA) | Model error (%) | P1dB (dBm) | Bias-network noise, estimate (dBc/Hz) | Leeson, estimate (dBc/Hz) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt_highrc | 95.5 | 0.066 | 52.8 | 28.3 | 1.742 | 1.952 | -3.67 | 0.014 | 0.0064 | 0.07 | 5.2 | -125.8 | -120.7 |
| tt_lowrc | 92.1 | 0.137 | 53.0 | 28.4 | 1.697 | 1.959 | -3.68 | 0.003 | 0.0064 | 0.10 | 4.8 | -125.1 | -120.2 |
| ss_hot_low | 87.6 | 0.011 | 56.7 | 32.3 | 1.727 | 1.956 | -4.32 | 0.053 | 0.0075 | 0.41 | 2.1 | -125.2 | -120.3 |
| ss_cold_high | 93.4 | 0.106 | 52.5 | 28.0 | 1.801 | 1.959 | -3.61 | 0.011 | 0.0055 | 0.09 | 6.9 | -126.1 | -121.7 |
| ff_hot_lowhigh | 98.5 | 0.021 | 54.4 | 29.9 | 1.657 | 1.903 | -3.87 | 0.010 | 0.1794 | 0.33 | 2.1 | -125.3 | -120.0 |
| ff_cold_high | 99.9 | 0.112 | 50.7 | 26.1 | 1.719 | 1.894 | -3.39 | 0.005 | 0.0085 | 0.03 | 8.0 | -126.2 | -121.6 |
| ff_hot_highrc | 99.7 | 0.050 | 51.6 | 27.1 | 1.657 | 1.903 | -3.61 | 0.000 | 0.3843 | 0.35 | 5.6 | -125.4 | -120.3 |

Drawn blocks alone, from the VCO bench (band code 3, VCTRL 0.85 V, second run) and the buffer bench (first run).

| Crossing | VCO frequency (GHz) | Tank amplitude (V) | Buffer swing at the core (V) |
|---|---|---|---|
| tt_highrc | 4.754 | 0.752 | 0.608 |
| tt_lowrc | 5.060 | 0.865 | 0.603 |
| ss_hot_low | 4.741 | 0.721 | 0.559 |
| ss_cold_high | 4.779 | 0.779 | 0.651 |
| ff_hot_lowhigh | 4.717 | 0.697 | 0.546 |
| ff_cold_high | 4.762 | 0.773 | 0.638 |
| ff_hot_highrc | 4.722 | 0.717 | 0.563 |

## Tank margin

`scripts/tank_margin.tcl` takes 20 fF from each tank node or adds 50 fF to it and runs the tuning bench at three corners. The tank is drawn, so the margin now stands for the coil's winding capacitance (56 fF across it) and the 5 fF a side of route estimate to the buffer. The runs were made with the design of the results above. Their rows are not judged by signoff, so each figure below was checked by hand against the limits of the tuning rows.

| Corner | Tank side (fF) | Code | Code estimate | 2.480 GHz at (V) | 2.400 GHz at (V) | Span (V) | Overlap below / above (MHz) | f_low / f_high (GHz) | Tank amplitude (V) |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | -20 | 2 | 2.35 | 0.726 | 1.118 | 0.392 | 138 / 143 | 2.311 / 2.550 | 0.749 |
| ss_cold_lowrc | -20 | 6 | 6.23 | 0.690 | 1.042 | 0.352 | 164 / 165 | 2.324 / 2.546 | 0.729 |
| ff_hot | -20 | 5 | 5.54 | 0.735 | 1.145 | 0.409 | 145 / 137 | 2.349 / 2.564 | 0.734 |
| ss_cold | +50 | 1 | 0.84 | 0.617 | 1.017 | 0.401 | 141 / 126 | 2.293 / 2.526 | 0.764 |
| ss_cold_lowrc | +50 | 4 | 4.02 | 0.650 | 1.006 | 0.356 | 158 / 158 | 2.316 / 2.536 | 0.749 |
| ff_hot | +50 | 3 | 3.40 | 0.721 | 1.131 | 0.410 | 145 / 132 | 2.347 / 2.561 | 0.763 |

Every tuning row holds in all six runs. With 20 fF less a side at ss_cold_lowrc the bench takes code 6, and with 50 fF more at ss_cold it takes code 1, the two ends that tune_spare_codes allows, so the bank has no further code to give at those corners.

## What the crossings show

- The tightest project row is tune_code_overlap at ff_hot_highrc, where the chosen code 1 overlaps code 2 by 107 MHz against the 100 MHz that the row holds. The first run with the drawn tank gave 91 MHz there, with 5.6 um bank units (`doc/design_notes.md`).
- The bank centre code runs from 1.44 (ff_hot_lowhigh) to 5.36 (tt_lowrc), so a code is spare at both ends of the bank at every crossing, with about 0.4 of a code to the ends that the row allows.
- The pushing at ss_hot_low is 36.2 MHz/V, where tune_supply_pushing, held at tt and ss_cold, allows 40 MHz/V. The other crossings give 17 to 29 MHz/V.
- The VCO header drops at most 25.3 mV (ff_hot_lowhigh), and the varactor bias devices keep at least 480 mV above their saturation voltage.
- The smallest wake swing is 95.3% at ss_hot_low, with a VB error of 15.1 mV against 30 mV and 601 mV of IBIAS headroom.
- RSTI peaks at 1.959 V in the quad bench at 1.98 V and at 1.957 V at ss_cold_high in the wake bench, below the 1.98 V device maximum.
- The smallest buffer swing at the core is 0.546 V at ff_hot_lowhigh against 0.4 V, and the VCO bench's tank amplitude at least 0.697 V.
- The model agreed with the transistors within 0.41% (ss_hot_low).
