# HOHLO

HOHLO is a power-gated quadrature LO and I/Q passive down-conversion macro on SKY130 for a duty-cycled 2.4 GHz IEEE 802.15.4 receiver. An NMOS LC VCO at twice the LO feeds a CML buffer, a divide-by-two of two tailless CML latches, four self-biased LO drivers and two NMOS switch quads. A SystemVerilog sequencer on CLK32 wakes the macro from power-down.

```
 IBIAS -> bias -> tails, VVAR, VCK, VB (quad gates)
 BAND[2:0], VCTRL -> vco == buffer == divider ==> lo_driver x4 -> quad_i, quad_q -> IP IN QP QN
 PD, CLK32 -> sequencer -> BIAS_EN, VCO_EN, DIV_RST, LO_READY -> headers
```

## Results

Figures from `signoff sim` runs of the schematic (not a whole `signoff run`, which has not been made yet).

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| tune f_low_ghz / f_high_ghz (code) | 2.289 / 2.535 (4) | 2.288 / 2.552 (2) | 2.318 / 2.543 (6) |
| quad err_deg | 0.0006 | 0.0023 | 0.0006 |
| gain conv_db | -4.08 | -4.12 | -4.15 |
| leak lo_rf_dbm | -66.1 | -62.9 | -68.5 |
| loop pm_deg | 69.7 | 62.2 | 79.5 |
| pd ipd_ua | | | 0.37 |
| wake awake_ns, idd_ma | 126.0, 7.62 (plain ngspice run of the wake deck) | not run | not run |

## Use

You need `signoff`, the project's sign-off command. Only a last line of SIGNOFF PASS is signed off.

    make        # whole-circuit wake bench at tt
    make test   # measurement tests and signoff run on each configuration
