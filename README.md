# HOHLO

HOHLO is a power-gated quadrature LO and I/Q passive down-conversion macro on SKY130 for a duty-cycled 2.4 GHz IEEE 802.15.4 receiver. An NMOS LC VCO at twice the LO feeds a CML buffer, a divide-by-two of two tailless CML latches, four self-biased LO drivers and two NMOS switch quads. A SystemVerilog sequencer on CLK32 wakes the macro from power-down.

```
 IBIAS -> bias -> tails, VVAR, VCK, VB (quad gates)
 BAND[2:0], VCTRL -> vco == buffer == divider ==> lo_driver x4 -> quad_i, quad_q -> IP IN QP QN
 PD, CLK32 -> sequencer -> BIAS_EN, VCO_EN, DIV_RST, LO_READY -> headers
```

## Results

Every figure below comes from the schematic, in the last whole `signoff run signoff/hohlo.toml`. Its verdict was SIGNOFF OPEN, because the model, seq and flow benches are not built yet. No layout has been drawn or extracted, so no figure comes from an extracted netlist. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 85 C).

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Divided LO at VCTRL = 0.2 V (GHz) | at most 2.400 | 2.290 (code 4) | 2.289 (code 2) | 2.318 (code 6) |
| Divided LO at VCTRL = 1.6 V (GHz) | at least 2.480 | 2.535 | 2.553 | 2.543 |
| PD low to LO_READY (ns) | at most 250 | 188.5 | 188.5 | 188.5 |
| Smallest driver swing at LO_READY (% of VDD) | at least 90 | 98.3 | 95.7 | 96.0 |
| Quadrature error at LO_READY (deg) | at most 10 | 0.0001 | 0.005 | 0.003 |
| Awake time, main_typical (ns) | at most 250 | 188.5 | | |
| Quadrature error at the quads (deg) | at most 3 | 0.0008 | 0.005 | 0.002 |
| Quadrature error, 30 mismatch samples (deg) | at most 5 | | 0.14 to 3.43 | |
| Conversion gain, lower of I and Q (dB) | at least -6 | -4.25 | -4.56 | -4.22 |
| I/Q gain mismatch (dB) | at most 0.5 | 0.08 | 0.11 | 0.01 |
| Active supply current (mA) | at most 16 | 7.61 | | |
| Power-down current into VDD and IBIAS (uA) | at most 5 | | | 0.376 |
| Driver input loop phase margin (deg) | at least 60 | 70.6 | 62.4 | 79.9 |
| LO leakage at the RF port, stretch (dBm) | at most -50 | -66.2 | -62.3 | -68.9 |

The project adds rows of its own for faults found in the design review. At every corner the VCO was running at LO_READY with the LO at half its frequency, the gated rails sat below 0.002 mV before PD fell, the VCO tail current was within 1.1% of its final value when DIV_RST fell, VB was within 18 mV of its final value at LO_READY, and the varactor gate-to-channel peak was at most 1.10 V. `doc/design_review.rst` gives each finding with its run.

Not built yet, and listed in `signoff/pending`: the Python model and its bench, the sequencer's self-checking bench and flow, the layout of lo_core and its analog configuration, the four planted faults, the datasheet, and three runs of the design review (the 300-sample mismatch run, the random-state sequencer run and the divider sweep).

## Use

You need ngspice 45, Icarus Verilog, Yosys, tclsh with tcllib, and `signoff`, the project's sign-off command. `signoff` is a required tool, and only a run whose last line is SIGNOFF PASS is signed off.

    make        # whole-circuit wake bench at tt, with its figures
    make test   # measurement tests, then signoff run on each configuration in signoff/

`.ci/run` installs what is missing and runs `make test`, then prints `signoff/pending`.
