# HOHLO

HOHLO is a power-gated quadrature LO and I/Q passive down-conversion macro on SKY130 for a duty-cycled 2.4 GHz IEEE 802.15.4 receiver. An NMOS LC VCO at twice the LO feeds a CML buffer, a divide-by-two of two tailless CML latches, four self-biased LO drivers and two NMOS switch quads. A SystemVerilog sequencer on CLK32 wakes the macro from power-down.

```
 IBIAS -> bias -> tails, VVAR, VCK, VB (quad gates)
 BAND[2:0], VCTRL -> vco == buffer == divider ==> lo_driver x4 -> quad_i, quad_q -> IP IN QP QN
 PD, CLK32 -> sequencer -> BIAS_EN, VCO_EN, DIV_RST, LO_READY -> headers
```

## Results

Every figure below comes from the last whole `signoff run signoff/hohlo.toml` (through `make test`). lo_core (the divider, the four drivers and both quads) is simulated as its extracted layout, capacitance only, in every bench that holds it. The bias block, headers, VCO, coil and buffer stay schematic, so signoff labels the rows "on the schematic". The driver loop bench simulates one schematic input stage loaded with the wiring capacitance that extraction finds on its nets. The verdict was SIGNOFF OPEN, because the model, seq and flow benches are not built yet. `signoff run signoff/lo_core.toml` gave SIGNOFF PASS, with zero DRC errors, an LVS match and its own row on the extracted core.

The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C), ss_cold_lowrc (ss, 1.62 V, -20 C, low R and C) and ff_hot_low (ff, 1.62 V, 85 C, low R and C).

| Row | Limit | tt | ss_cold | ff_hot | ss_cold_lowrc | ff_hot_low |
|---|---|---|---|---|---|---|
| Band code chosen by the tune bench | | 3 | 1 | 5 | 5 | 5 |
| Divided LO at VCTRL = 0.2 V (GHz) | at most 2.400 | 2.278 | 2.269 | 2.306 | 2.348 | 2.311 |
| Divided LO at VCTRL = 1.6 V (GHz) | at least 2.480 | 2.519 | 2.526 | 2.527 | 2.530 | 2.523 |
| PD low to LO_READY (ns) | at most 250 | 188.5 | 188.6 | 188.5 | 188.6 | 188.5 |
| Smallest driver swing at LO_READY (% of VDD) | at least 90 | 100.0 | 98.7 | 96.7 | 92.4 | 95.6 |
| Quadrature error at LO_READY (deg) | at most 10 | 0.058 | 0.050 | 0.031 | 0.140 | 0.012 |
| Awake time, main_typical (ns) | at most 250 | 188.5 | | | | |
| Quadrature error at the quads (deg) | at most 3 | 0.052 | 0.021 | 0.042 | 0.136 | 0.022 |
| Quadrature error, worst of 30 mismatch samples (deg) | at most 5 | | 2.26 | | 2.30 | |
| Conversion gain, lower of I and Q (dB) | at least -6 | -3.73 | -3.66 | -3.63 | -3.80 | -3.95 |
| I/Q gain mismatch (dB) | at most 0.5 | 0.059 | 0.072 | 0.011 | 0.084 | 0.045 |
| Active supply current (mA) | at most 16 | 10.20 | | | | |
| Power-down current into VDD and IBIAS (uA) | at most 5 | | | 0.377 | | |
| Driver input loop phase margin (deg) | at least 60 | 94.0 | 85.6 | 98.5 | 80.0 | 96.7 |
| LO leakage at the RF port, stretch (dBm) | at most -50 | -48.6 | -47.5 | -49.5 | -47.4 | -50.4 |

The 300-sample record (`make quad-mismatch`, schematic of the LO chain) gives a sigma of 0.81 degree at ss_cold and 0.85 degree at ss_cold_lowrc, with worst samples of 2.03 and 2.12 degrees. `doc/quad_mismatch.md` gives the record.

The LO leakage stretch row is missed at four corners. On the schematic the leakage is -109 dBm at ss_cold_lowrc, so the -47.4 dBm of the extracted core comes from the asymmetry of the drawn quads, whose two gate bars sit on opposite sides of the switch row. It gates nothing and stands in `signoff/pending` as the project's own item.

The project adds rows of its own for faults found in the design reviews. In the same run:

| Project row | Limit | Worst | Corner |
|---|---|---|---|
| VCO running and LO at half its frequency at LO_READY | 1 | 1 | every corner |
| Highest gated rail before PD falls (mV) | within 50 | 0.0012 | ff_hot |
| VCO tail current when DIV_RST falls (% of final) | 95 to 105 | 98.1 | ss_cold_lowrc |
| VB at LO_READY minus its final value (mV) | within 30 | 9.9 | ss_cold |
| Varactor gate-to-channel peak (V) | at most 1.98 | 1.121 | ss_cold |
| Band-bank switch drain peak (V) | at most 1.98 | 1.598 | ff_hot |
| Highest quad gate from PD release on (V) | at most 1.98 | 1.555 | ss_cold |
| IBIAS pin headroom to VDD (mV) | at least 400 | 619.8 | ss_cold_lowrc |

Outside CI, `make crossings` runs each block's shortest bench at seven more crossings of the range, `make divider-sweep` sweeps the divider input from 4.0 to 6.5 GHz at ss_cold_lowrc and ff_hot_low, and `make quad-mismatch` runs 300 samples. Their records are in `doc/crossings.md`, `doc/divider_sweep.md` and `doc/quad_mismatch.md`. `doc/design_review.rst` lists every review finding with the run that covers it, and `doc/lo_core_layout.png` shows the drawn core (made by `scripts/plot_layout.py`).

Not built yet, and listed in `signoff/pending`: the Python model and its bench, the sequencer's self-checking bench and flow, the planted circuit fault that moves a model figure, the planted logic fault, the random-state sequencer run, the datasheet, and a wake bench that picks its band code per corner.

## Use

You need ngspice 45, Icarus Verilog, Yosys, Magic, Netgen, KLayout, tclsh with tcllib, and `signoff`, the project's sign-off command. `signoff` is a required tool, and only a run whose last line is SIGNOFF PASS is signed off.

    make        # whole-circuit wake bench at tt, with its figures
    make test   # measurement tests, then signoff run on each configuration in signoff/

`.ci/run` installs what is missing and runs `make test`, then prints `signoff/pending`.
