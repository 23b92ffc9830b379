# Quadrature mismatch

The quadrature error of the LO is set by the divider, the four LO drivers and the buffer that clocks the divider. With no trim, every mismatch sample at 1.62 V, slow corner and -20 C must stay within 5 degrees, and the plan budgets a sigma of 1.0 degree for that.

## Running the record

You run the record with `make quad-mismatch`. It runs the quadrature bench with 300 fixed-seed mismatch samples at ss_cold and at ss_cold_lowrc, and writes each log to `build/mismatch/`. The bench prints the magnitude of the error (err_deg) and its sign (skew_deg, Q lag minus 90 degrees), and the sigma below is the spread of skew_deg. The bench drives the buffer at 0.55 V differential peak, below the smallest tank amplitude at any corner, and lo_core is its extracted layout.

A mismatch sample starts from the operating point with the bias and the VCO rail on and the divider in reset. It releases the divider at 1 ns and reads the last 16 LO cycles before 38 ns, while the nominal runs keep the whole enable sequence and stop at 78 ns. On seeds 1 to 10 at ss_cold the skew of the short run lies within 0.035 degree of the whole sequence and within 0.008 degree of the whole sequence run to 120 ns. The results below were taken with the whole sequence.

## Results

| Corner | Samples | Sigma of the skew (deg) | Worst sample (deg) | Limit (deg) |
|---|---|---|---|---|
| ss_cold | 300 | 1.17 | 3.30 (sample 140) | 5 |
| ss_cold_lowrc | 300 | 1.23 | 3.75 (sample 140) | 5 |

The ss_cold line comes from `make quad-mismatch`. That run was stopped during its second corner, and the ss_cold_lowrc line comes from the same bench run alone there (`signoff sim signoff/hohlo.toml quad --samples 300 --corner ss_cold_lowrc`). Every sample stays within the 5 degree limit, but the sigma is above the 1.0 degree that the plan budgets, and the worst samples lie at 2.8 sigma (ss_cold) and 3.0 sigma (ss_cold_lowrc). The sigma was not brought back under the budget in this design.

The earlier record of this page gave 0.81 and 0.85 degree, from the schematic of lo_core with the buffer driven at 0.90 V differential. It is not a like-for-like reference, because the extracted core and the schematic draw different mismatch for the same seed.

## What was tried

Each of these was a 30-sample run of the quadrature bench at ss_cold on the extracted core (seeds 1 to 30). The design above gave 1.11 degree over 29 of those seeds in a run made before the stop time was moved off a step multiple, where one sample stopped with a too-small timestep.

| Change against the design above | Sigma of the skew (deg) | Worst sample (deg) |
|---|---|---|
| Buffer driven at 0.90 V differential | 1.10 | 1.94 |
| Transient steps of at most 4 ps in place of 8 ps | 1.11 | 1.92 |
| Transient run to 120 ns in place of 78 ns | 1.11 | 1.91 |
| Reset drivers on VDD in place of VDDD | 1.12 | 1.92 |
| Reset capacitor XCR left out | 0.91 | 2.41 |
| Design of the previous landing | 0.87 | 2.22 |

The drive level, the step size, the run length and the reset drivers' rail leave the spread where it is. Leaving XCR out changes the sigma of 30 samples by 0.2 degree, but it also changes every later device's mismatch draw for the same seed, so those 30 samples are a different draw of the same spread, not evidence of a physical effect. With 30 samples the sigma itself is known only to about 13%. The buffer loads went from 650 to 430 ohm in this design to keep the divider's clock edges fast at the lower drive. In 28 samples of the 300-sample run with the old buffer the sigma was 1.15 degree against 1.12 with the new one.

## Where the spread comes from

Before the sizes above were fixed, 32-sample runs at ss_cold on the schematic were made with mismatch switched off in one block at a time. They gave an RMS skew of 1.0 degree for the whole chain, of which about 0.73 degree came from the driver input stages, 0.59 degree from the divider and almost nothing from the buffer. The input stage's Vt mismatch shifts its small-signal delay, so its PMOS was made four times larger. Its input load is bounded by the divider, which must still divide 5.9 GHz at every corner. A larger input stage is the next step to bring the sigma under 1.0 degree, and it changes the drawn core.
