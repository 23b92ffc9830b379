# Quadrature mismatch

The quadrature error of the LO is set by the divider, the four LO drivers and the buffer that clocks the divider. With no trim, every mismatch sample at 1.62 V, slow corner and -20 C must stay within 5 degrees, and the plan budgets a sigma of 1.0 degree for that.

## Running the record

You run the record with `make quad-mismatch`. It runs the quadrature bench with 300 fixed-seed mismatch samples at ss_cold and at ss_cold_lowrc, and writes each log to `build/mismatch/`. The bench prints the magnitude of the error (err_deg) and its sign (skew_deg, Q lag minus 90 degrees), and the sigma below is the spread of skew_deg.

## Results

These figures come from the schematic of the LO chain (bias, headers, buffer, divider, drivers and quads), in one run of `make quad-mismatch`. No extracted layout was simulated in this record.

| Corner | Samples | Sigma of the skew (deg) | Worst sample (deg) | Limit (deg) |
|---|---|---|---|---|
| ss_cold | 300 | 0.807 | 2.03 (sample 23) | 5 |
| ss_cold_lowrc | 300 | 0.854 | 2.12 (sample 281) | 5 |

The worst samples lie at about 2.5 sigma, and the limit lies at about 6 sigma at both corners.

## Where the spread comes from

Before the sizes above were fixed, 32-sample runs at ss_cold were made with mismatch switched off in one block at a time. They gave an RMS skew of 1.0 degree for the whole chain, of which about 0.73 degree came from the driver input stages, 0.59 degree from the divider and almost nothing from the buffer. The input stage's Vt mismatch shifts its small-signal delay, so its PMOS was made four times larger. Its input load is bounded by the divider, which must still divide 5.9 GHz at every corner.
