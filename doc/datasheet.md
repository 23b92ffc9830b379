# HOHLO datasheet

HOHLO gives you a quadrature LO at 2.400 to 2.480 GHz and two passive I/Q down-conversion quads for a duty-cycled IEEE 802.15.4 receiver on SKY130. An NMOS LC VCO runs at twice the LO, a CML buffer feeds a divide-by-two, four self-biased LO drivers switch the two NMOS quads, and a sequencer on CLK32 wakes the macro from power-down. You release PD, and LO_READY rises 189 ns later with I and Q at full swing and in quadrature.

![Wake-up at tt](datasheet_wake.png)

## Pins

| Pin | Direction | Range | Description |
|---|---|---|---|
| VDD | supply | 1.62 to 1.98 V | Supply of every block. PD must be high while VDD ramps. |
| VSS | supply | 0 V | Ground and substrate |
| PD | input | VSS or VDD, asynchronous | Power-down, active high. High clears the sequencer at once and turns every header off. |
| CLK32 | input | 32 MHz, VSS to VDD | Sequencer clock. It may run in power-down, where the sequencer gates it at its root. |
| IBIAS | input | 100 uA into the pin | Bias current, from a source that keeps working with the pin 400 mV below VDD. The pin opens in power-down. |
| VCTRL | input | 0.2 to 1.6 V | Tuning voltage of the VCO varactors, from a source of 1 kohm or less. The LO falls as VCTRL rises. |
| BAND0, BAND1, BAND2 | input | VSS or VDD, static | Band code of the VCO's capacitor bank, set before PD falls |
| RFP, RFN | input | differential RF, 0 V DC | RF input at the quads, DC-coupled to the switches. The benches drive it from 50 ohm per side through 1 nH. |
| IP, IN, QP, QN | output | differential IF | I and Q outputs with 1 pF on-chip hold capacitors, into 1 kohm loads |
| LO_READY | output | VSS to VDD | Counted delay after PD falls (see Wake-up). A buf_2 drives it, and the benches load it with an inv_2 and 20 fF. |

## Operating conditions

| Condition | Range |
|---|---|
| Supply VDD | 1.62 to 1.98 V |
| Temperature | -20 to 85 C |
| Process | ss to ff, with poly resistors and MIM capacitors each at either end of their spread |
| IBIAS | 100 uA, with at least 400 mV from the pin to VDD |
| CLK32 | 32 MHz, 100 ps edges |
| PD during power-up | High while VDD ramps |

Keep PD high while VDD ramps. The sequencer has no reset other than PD, so flops that power up with PD low can start anywhere. The output gating keeps LO_READY low unless VCO_EN is high, but the other outputs follow the first gated CLK32 edge only.

## Wake-up

The sequencer steps the blocks on after PD falls. Each step is counted in CLK32 cycles, so its time depends on the phase of PD against CLK32. The worst case is PD falling just after a rising edge of CLK32.

| Step | Action | Worst time after PD falls |
|---|---|---|
| Synchronize PD | Two flops behind the clock gate | 62.5 ns |
| BIAS_EN | Bias header on, mirror and VB start | 62.5 ns |
| VCO_EN | VCO, buffer, divider and driver headers on, divider held in reset | 93.8 ns |
| DIV_RST low | Divider starts, driver coupling settles | 156.3 ns |
| LO_READY | Raised | 187.5 ns |

Raise PD at any time to stop. Every enable and LO_READY fall together, and the macro draws leakage only.

LO_READY is a counted delay, not a measurement of the LO. It rises at its count even with a dead VCO. The rows guarantee I and Q at full swing and within 10 degrees of quadrature at LO_READY when every operating condition above holds, PD has been high for at least 100 ns, the band code and VCTRL put the LO inside 2.400 to 2.480 GHz before PD falls, and IBIAS is present from the moment PD falls.

While DIV_RST is high, from VCO_EN until 156 ns after PD falls, the divider and the drivers are held in reset with the VCO running, and the macro draws more than it does awake: 12.9 mA at tt against 12.2 mA after LO_READY, and 10.4 to 15.6 mA over the five corners (idd_reset_ma of the wake bench in the last whole sign-off run).

## Tuning and band code

You choose the band code for each part. Code 0 gives the highest frequency, and each high bit adds capacitance to the tank. The LO falls as VCTRL rises, so your phase detector or charge pump must be wired for a negative KVCO. The tuning is laid out for a charge-pump PLL at the 1.62 V end. In the chosen code both band edges lie between 0.4 and 1.4 V, at least 0.3 V apart, so the mean in-band KVCO is at most 267 MHz/V in magnitude at the LO. Inside that window each neighbouring code overlaps the chosen one by at least 100 MHz, so the neighbour still covers the band if your tank moves. The whole band is also covered from VCTRL = 0.2 V to 1.6 V. The code that does so differs between parts, so your synthesizer or calibration must find it. You can count the LO at VCTRL = 0.85 V for codes 0 and 7, interpolate in 1/f^2 for 2.44 GHz as the tuning bench does, and take the neighbouring code if the band leans to one end of the window.

The varactor gates take VCTRL through their resistors, and the three varactor sections hold their channels at VSS and at two levels (VVAR1 and VVAR2) that a ladder sets from a mirror copy of IBIAS. Each time the VCO rail turns on, it kicks the varactor gates above VCTRL for several nanoseconds. A wake with VCTRL at 1.6 V and VDD at 1.98 V takes the low section's gate above the 1.98 V oxide maximum, and fails it. The levels do not follow VDD, and the LO moves by 18 to 25 MHz/V with the supply over the five corners. The levels are filtered by poles near 20 and 28 kHz. The filter is bypassed until VCO_EN rises and while DIV_RST is high, so it is charged at LO_READY.

| Corner | Code | 2.480 GHz at (V) | 2.400 GHz at (V) | KVCO at 2.480 / 2.400 (MHz/V) | KVCO at 0.4 / 0.8 / 1.2 V (MHz/V) | Overlap below / above (MHz) | Pushing (MHz/V) | Tank amplitude (V) | Bias margin (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 3 | 0.733 | 1.133 | -200 / -197 | -123 / -199 / -190 | 151 / 134 | 19.8 | 0.761 | 736 |
| ss_cold | 2 | 0.606 | 1.006 | -185 / -197 | -109 / -198 / -197 | 134 / 139 | 23.7 | 0.739 | 458 |
| ff_hot | 5 | 0.608 | 1.023 | -187 / -190 | -142 / -194 / -159 | 141 / 133 | 18.4 | 0.723 | 1000 |
| ss_cold_lowrc | 5 | 0.757 | 1.108 | -229 / -211 | -113 / -227 / -189 | 168 / 160 | 25.3 | 0.750 | 458 |
| ff_hot_low | 4 | 0.770 | 1.168 | -211 / -177 | -147 / -211 / -162 | 143 / 144 | 23.7 | 0.725 | 637 |

These come from the tune bench in the last whole sign-off run (extracted VCO, buffer and lo_core). The pushing is taken at the tank run nearest 2.44 GHz, with VDD raised by 0.1 V, or lowered by 0.1 V at 1.98 V.

![Tuning map at tt](datasheet_tuning.png)

The lines are the Python model at tt for the eight codes, and the dots are every transistor tank run of the tuning and model benches at the same corner (extracted VCO, buffer and lo_core). The grey band is 2.400 to 2.480 GHz.

The tank is drawn, and only the coil and the routes to the buffer stay lumped: 56 fF across the coil for its winding capacitance and 5 fF a side for the route from the tank pins to the buffer. With 20 fF less or 50 fF more on each tank side (`make crossings`, at ss_cold, ss_cold_lowrc and ff_hot), every tuning row still holds, and the band stays at least 0.21 V inside the window. At ss_cold_lowrc with 20 fF less the bench takes code 6, and at ss_cold with 50 fF more it takes code 1, so those margins reach the ends of the bank. These margin runs were made before the last change to the decoupling capacitors and the tank-run length.

Phase noise is not a row. The model bench estimates it at 1 MHz offset at the LO from .noise. Over the five corners the bias network (the varactor level lines and the gate resistors) gives -124.5 to -125.7 dBc/Hz, and a Leeson estimate of the tank, with its resistance and Q from .noise and an assumed noise factor of 2, gives -119.2 to -121.3 dBc/Hz. The 1 kohm VCTRL source of the benches adds -123.6 to -125.8 dBc/Hz, which stands for your loop filter's own noise.

## Performance

The table gives every row of the specification and the project's own rows, from the last whole sign-off run, `signoff run signoff/hohlo.toml` through `.ci/run` in a clean clone. Min and max are taken over the five corners, tt is the typical corner, and the mismatch row gives the worst of 30 fixed-seed samples at ss_cold and at ss_cold_lowrc. The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -20 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C), ss_cold_lowrc (ss, 1.62 V, -20 C, low R and C) and ff_hot_low (ff, 1.62 V, 85 C, low R and C). A row that names fewer corners gives only those.

The source column says where each figure comes from. "Extracted" names the drawn blocks that a bench holds as their capacitance-only extraction, and "schematic" the blocks it holds as schematics: the bias block, the headers and the coil. The model rows come from the Python model, whose parameters come from block simulations at the same corner. The sequencer rows come from RTL simulation in Icarus and from the routed sequencer.

| Row | Limit | Min | Typ (tt) | Max | Worst of 30 samples | Unit | Source |
|---|---|---|---|---|---|---|---|
| Lower of the divided LO at Vctrl = 0.2 V and at 1.6 V, in the band code chosen to cover 2.400 to 2.480 GHz | max 2.4 | 2.291 | 2.328 | 2.357 |  | GHz | schematic bias, headers and coil, extracted VCO, buffer and lo_core (tune bench) |
| Higher of the divided LO at Vctrl = 0.2 V and at 1.6 V, in the same band code | min 2.48 | 2.524 | 2.557 | 2.576 |  | GHz | schematic bias, headers and coil, extracted VCO, buffer and lo_core (tune bench) |
| PD low to LO_READY, worst phase of PD against CLK32 | max 250 | 188.6 | 188.6 | 188.7 |  | ns | schematic bias, headers and coil, extracted VCO, buffer and lo_core (wake bench) |
| Smallest swing of I, Ib, Q and Qb at the LO driver outputs at LO_READY, as a share of VDD | min 90 | 95.64 | 100.1 | 100.1 |  | % | schematic bias, headers and coil, extracted VCO, buffer and lo_core (wake bench) |
| Quadrature error of the LO at LO_READY | max 10 | 0.0536 | 0.09524 | 0.1641 |  | deg | schematic bias, headers and coil, extracted VCO, buffer and lo_core (wake bench) |
| PD low until LO_READY is high and I and Q are at full swing and within 10 degrees of quadrature, typical corner | max 250 | 188.6 | 188.6 | 188.6 |  | ns | schematic bias, headers and coil, extracted VCO, buffer and lo_core (wake bench) |
| Quadrature error of the LO at the quads | max 3 | 0.05847 | 0.1052 | 0.1712 |  | deg | schematic bias and headers, extracted buffer and lo_core (quad bench) |
| Quadrature error with no trim, every mismatch sample at 1.62 V, slow, -20 C | max 5 |  |  |  | 2.517 | deg | schematic bias and headers, extracted buffer and lo_core (quad bench) |
| Differential RF at the quads to differential IF, the lower of I and Q | min -6 | -3.892 | -3.674 | -3.578 |  | dB | schematic bias and headers, extracted buffer and lo_core (gain bench) |
| Magnitude of the I/Q conversion-gain difference | max 0.5 | 0.003922 | 0.008662 | 0.01132 |  | dB | schematic bias and headers, extracted buffer and lo_core (gain bench) |
| Active supply current after LO_READY, bench current excluded | max 16 | 12.18 | 12.18 | 12.18 |  | mA | schematic bias, headers and coil, extracted VCO, buffer and lo_core (wake bench) |
| Current into VDD and IBIAS with PD high and CLK32 running, logic included as transistors | max 5 | 0.3843 |  | 0.3843 |  | uA | schematic bias, headers and coil, extracted VCO, buffer and lo_core (pd bench) |
| Smallest loop phase margin of the LO drivers' self-biased input stages | min 60 | 79.98 | 94.05 | 98.52 |  | deg | schematic stage, extracted wire load (loop bench) |
| Model against transistors, divided LO at Vctrl = 0.9 V | max 1 | 0.03147 | 0.03147 | 0.1011 |  | % | model against the extracted tank and chain (model bench) |
| Failed checks of the self-checking sequencer bench | max 0 | 0 | 0 | 0 |  |  | RTL in Icarus (seq bench) |
| Outputs unknown after reset | max 0 | 0 | 0 | 0 |  |  | RTL in Icarus (seq bench) |
| Worst setup slack of the routed sequencer, slow and fast | min 0 | 1.986 | 1.986 | 1.986 |  |  | routed sequencer (flow bench) |
| Worst hold slack of the routed sequencer, slow and fast | min 0 | 0.1971 | 0.1971 | 0.1971 |  |  | routed sequencer (flow bench) |
| Detailed-routing violations of the routed sequencer | max 0 | 0 | 0 | 0 |  |  | routed sequencer (flow bench) |
| Input 1 dB compression point, from the model | min -6 | 5.02 | 5.02 | 5.02 |  | dBm | model (model bench) |
| LO leakage at the RF port into 50 ohm, extracted core | max -50 | -60.08 | -58.92 | -58.51 |  | dBm | schematic bias and headers, extracted buffer and lo_core (leak bench) |
| At LO_READY the tank is at 90% of its final amplitude and the LO is half the VCO frequency within 0.5%, so a divider running free is not taken for an LO | min 1 | 1 | 1 | 1 |  |  | schematic bias, headers and coil, extracted VCO, buffer and lo_core (wake bench) |
| LO at LO_READY with the band code nearest 2.44 GHz at VCTRL = 0.85 V and the VCTRL that the wake bench sets from it, so the wake figures are taken inside the 802.15.4 band | min 2.4 to max 2.48 | 2.433 | 2.439 | 2.439 |  | GHz | schematic bias, headers and coil, extracted VCO, buffer and lo_core (wake bench) |
| Highest gated rail over the 2 ns before PD falls, so no header is partly on in power-down | min -50 to max 50 | 6.512e-05 | 8.924e-05 | 0.00113 |  | mV | schematic bias, headers and coil, extracted VCO, buffer and lo_core (wake bench) |
| VCO tail current when DIV_RST falls, as a share of its final value | min 95 to max 105 | 99.95 | 100.1 | 100.1 |  | % | schematic bias, headers and coil, extracted VCO, buffer and lo_core (wake bench) |
| VB at LO_READY minus its final value, where 30 mV is about 5% of the switch overdrive at ss_cold | min -30 to max 30 | 3.365 | 5.877 | 8.792 |  | mV | schematic bias, headers and coil, extracted VCO, buffer and lo_core (wake bench) |
| Filtered varactor channel level at LO_READY minus its ladder level, the one of VVAR1 and VVAR2 with the larger error, where 10 mV moves the LO by about 1 MHz | min -10 to max 10 | -2.603 | -0.7508 | -0.4975 |  | mV | schematic bias, headers and coil, extracted VCO, buffer and lo_core (wake bench) |
| Lower of the VCTRLs at which the LO is 2.400 and 2.480 GHz in the chosen band code, inside the 0.4 V low end that a charge pump holds at 1.62 V | min 0.4 | 0.6056 | 0.733 | 0.7702 |  | V | schematic bias, headers and coil, extracted VCO, buffer and lo_core (tune bench) |
| Higher of the same two VCTRLs, inside the 1.4 V high end that a charge pump holds | max 1.4 | 1.006 | 1.133 | 1.168 |  | V | schematic bias, headers and coil, extracted VCO, buffer and lo_core (tune bench) |
| VCTRL between the 2.400 and 2.480 GHz points of the chosen band code, so the mean in-band KVCO is at most 267 MHz/V in magnitude at the LO | min 0.3 | 0.3508 | 0.3996 | 0.4146 |  | V | schematic bias, headers and coil, extracted VCO, buffer and lo_core (tune bench) |
| Smaller overlap of the chosen band code's LO range inside 0.4 to 1.4 V with that of each neighbouring code, at least the band plus 20 MHz, so a neighbour still covers the band if the drawn tank moves it | min 100 | 133.3 | 133.6 | 159.5 |  | MHz | schematic bias, headers and coil, extracted VCO, buffer and lo_core (tune bench) |
| LO pushing by VDD in the chosen band code at the VCTRL midway between its band edges, from tank runs at the corner's supply and 0.1 V above it | min -40 to max 40 | 19.79 | 19.79 | 23.7 |  | MHz/V | schematic bias, headers and coil, extracted VCO, buffer and lo_core (tune bench) |
| Smallest drain-source voltage less saturation voltage of the mirror device and the ladder source that set the varactor channel levels, so the levels do not follow the supply | min 100 | 457.6 | 736.1 | 999.7 |  | mV | schematic bias, headers and coil, extracted VCO, buffer and lo_core (tune bench) |
| VDD less VDDV at the tuning bench's operating point in the chosen band code, the drop that the VCO header is budgeted | max 30 | 11.24 | 11.24 | 25.35 |  | mV | schematic bias, headers and coil, extracted VCO, buffer and lo_core (tune bench) |
| Chosen band code, so a code is spare on each side of it for the tank's parasitics | min 1 to max 6 | 2 | 3 | 5 |  |  | schematic bias, headers and coil, extracted VCO, buffer and lo_core (tune bench) |
| Fractional band code that puts the LO at 2.440 GHz at VCTRL = 0.85 V, from the tank at both ends of the bank | min 1 to max 6 | 1.922 | 3.352 | 5.597 |  |  | schematic bias, headers and coil, extracted VCO, buffer and lo_core (bank bench) |
| Smallest differential tank amplitude over the tuning runs of the chosen band code, at or above the 0.55 V differential peak that the LO benches drive the buffer with | min 0.55 | 0.7234 | 0.7605 | 0.7605 |  | V | schematic bias, headers and coil, extracted VCO, buffer and lo_core (tune bench) |
| Peak varactor gate-to-channel voltage in the steady state at both ends of the control range, against the 1.98 V oxide maximum | max 1.98 | 1.804 | 1.822 | 1.823 |  | V | schematic bias, headers and coil, extracted VCO, buffer and lo_core (tune bench) |
| Highest quad gate from PD release to the end of the run, divider release included, against the 1.98 V oxide maximum | max 1.98 | 1.309 | 1.542 | 1.548 |  | V | schematic bias, headers and coil, extracted VCO, buffer and lo_core (wake bench) |
| Lowest LO_READY from PD release to the end of the run, loaded with a receiver's inv_2 and 20 fF, so no receiver input diode conducts | min -100 | -42.73 | -37.63 | -24.97 |  | mV | schematic bias, headers and coil, extracted VCO, buffer and lo_core (wake bench) |
| Highest quad gate over the quad bench, divider release included, at ss, 1.98 V, -20 C, the crossing where the gates once reached 2.17 V | max 1.98 | 1.801 |  | 1.801 |  | V | schematic bias and headers, extracted buffer and lo_core (quad bench) |
| Highest RSTI over the quad bench, from VCO_EN through the divider release, at ss, 1.98 V, -20 C, against the 1.98 V device maximum of the reset gates | max 1.98 | 1.959 |  | 1.959 |  | V | schematic bias and headers, extracted buffer and lo_core (quad bench) |
| VDD minus the IBIAS pin voltage while awake, the room left for a cascoded PMOS bench source with two saturation voltages of about 0.2 V | min 400 | 619.8 | 809.5 | 999.3 |  | mV | schematic bias, headers and coil, extracted VCO, buffer and lo_core (wake bench) |
| Peak voltage on the six band-bank switch drains over the steady-state window of every tuning run, against the 1.98 V device maximum | max 1.98 | 1.252 | 1.382 | 1.482 |  | V | schematic bias, headers and coil, extracted VCO, buffer and lo_core (tune bench) |
| Model's input P1dB minus that of a transistor sweep of the gain bench at four RF levels, both from the available power of the 50 ohm sides | min -1 to max 1 | -0.2512 | -0.2512 | -0.2512 |  | dB | model against the gain bench's circuit with extracted buffer and lo_core (compress bench) |
| Episodes of LO_READY high with VCO_EN low after power-ups from random register states, with PD high and with PD low | max 0 | 0 | 0 | 0 |  |  | RTL in Icarus (seq bench) |

model_agreement takes the worse of VCTRL = 0.9 V and the steepest simulated VCTRL of the chosen code. The table was printed by `python3 scripts/plot_datasheet.py table` from that run's `spec/values.csv`. The same script, run without an argument, made the wake-up, tuning and compression plots from that run's wake waveform at tt and the model's tuning map and compression sweep at tt, and each PNG names the script in a comment. The layout plot comes from `scripts/plot_layout.py`.

![Compression at tt](datasheet_compression.png)

The curve is the model's compression sweep at tt, and the points are the compress bench's transistor runs of the gain bench's circuit at four RF levels. Input P1dB is taken from the available power of the 50 ohm sides. The model takes the switches' channel conduction into account but not the junctions of the switch pins, which a tt run of one switch with both ends at -0.5 V showed to carry 0.1 uA.

## Mismatch

The quadrature error was also run with 300 fixed-seed samples at ss_cold and ss_cold_lowrc (`make quad-mismatch`, extracted lo_core and schematic buffer, driven at 0.55 V differential, before the buffer was drawn). The sigma of the skew was 1.17 degrees at ss_cold and 1.23 degrees at ss_cold_lowrc, with worst samples of 3.30 and 3.75 degrees. Every sample meets the 5 degree limit, but the sigma is above the 1.0 degree that the design budgets (`doc/quad_mismatch.md`).

## Limits of this datasheet

- The VCO start-up kick of the wake bench is a seeded random source sized from a .noise run of the tank, and its size is an estimate. The tuning and model benches start the tank with a short current pulse and read its steady state.
- The coil is a lumped model with a Q of 10 at 5 GHz and 56 fF across its ends. Your own coil changes the tuning map, so the band code must be found on the part.
- The routes between the drawn blocks are estimates until the top level is drawn: 5 fF a side from the tank to the buffer and 10 fF a side from the buffer to lo_core.
- Over the whole range the band centre runs from code 1.44 to 5.60, so a code is spare at each end of the bank, with about 0.4 of a code to spare beyond it. The overlap of the chosen code with its neighbours is smallest at ff, 1.98 V, 85 C with high R and C, 107 MHz against the 100 MHz that the design holds (`doc/crossings.md`).

## Layout

Three blocks are drawn, each by one Magic script under `layout/`, and every bench that holds them simulates their capacitance-only extraction. `make layout` draws all three.

| Block | Script | Area (um2) | Matching |
|---|---|---|---|
| lo_core | `layout/lo_core.tcl` | 15286 | The I and Q halves mirror each other about the divider, and each driver runs the same length of wire to its quad. |
| vco | `layout/vco.tcl` | 31361 | The TP and TN halves (coupling capacitors, gate resistors, varactors and band bank) are one cell placed twice, mirrored about the tank's centre line. The pair is one common-centroid row, AABBBBAA in drain-sharing pairs, with a dummy at each end. Every band unit is the same drawn capacitor. |
| buffer | `layout/buffer.tcl` | 896 | The pair is one row, AABBBBAA, with dummies, and the two loads sit side by side, mirrored. |

The tank nets run on 4 um of fourth metal from the coil pins TP and TN at the top edge of the VCO down both sides of the block. The coil is a lumped model outside the drawn blocks, and the bias block and the headers are simulated as schematics. The routes between the drawn blocks are estimates in the LO chain until the top level is drawn: 5 fF a side from the tank pins to the buffer's inputs (about 50 um) and 10 fF a side from the buffer's outputs to the core's clock pins (about 100 um).

Each drawn block has its own configuration, `signoff/lo_core.toml`, `signoff/vco.toml` and `signoff/buffer.toml`, which checks DRC in KLayout's deck and in Magic's, LVS and extraction, and holds rows on that block alone. The table comes from those configurations in the same clean-clone run, on the extracted netlists. Extracted against its schematic with no wiring, the VCO ran 5.8% lower at tt, 5.5% at ss_cold and 6.1% at ff_hot in the VCO bench before the last bank re-centring (`signoff sim` runs).

| Configuration | Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| vco | VCO frequency at band code 3 and VCTRL 0.85 V | 4.6 to 5.2 GHz | 4.908 GHz | 4.773 GHz | 5.018 GHz |
| vco | Differential peak tank amplitude there | min 0.55 V | 0.809 V | 0.755 V | 0.826 V |
| buffer | Differential peak swing at the core's clock inputs, driven at 0.55 V from 150 ohm | min 0.4 V | 0.616 V | 0.628 V | 0.579 V |
| lo_core | Quadrature error at the quad gates | max 3 deg | 0.047 deg | 0.057 deg | 0.029 deg |

The VCO bench feeds the tank as the circuit around it does: the header as 5 ohm, the tail from one bias diode unit at 100 uA, the channel levels from a copy of the level ladder through its 800 kohm filters, the extracted buffer and core as its load, and the lumped coil.

![VCO layout](vco_layout.png)

![Buffer layout](buffer_layout.png)

![lo_core layout](lo_core_layout.png)
