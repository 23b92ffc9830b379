# Design notes

- Divider latches lost their state: the clock switches were DC-biased from the buffer in triode, so the pairs ran at 0.6 V overdrive with hold gain below one. The clock is now AC-coupled and biased from an lvt replica (VCK), and the loads are about 800 ohm.
- LO driver input loop had 49 degrees of phase margin at ss_cold: a standard-threshold self-biased inverter sits near weak inversion at 1.62 V and -20 C. The input stage is now lvt.
- VVAR rose by several hundred mV when the VCO rail came up, because the varactor coupling pushed about 2 pC into a 27 kohm source. VVAR is now 200 uA into about 5.9 kohm with 5 pF.
- The tune transient stopped with a too-small timestep when a trrandom step coincided with a PWL breakpoint. The kick step is 9.973 ps.
- The gated rails floated in power-down. In a `signoff sim` run of the wake bench at tt on the schematic, the bias rail sat at 731 mV and the divider rail at 140 mV before PD fell, where each header's off-current met its load's. Each header unit now has an NMOS that holds its rail at VSS while the header is off. In the last whole signoff run the highest rail is below 0.002 mV at every corner.
- In the same run VB fell to near 0 V when the divider was released and was still 270 mV below its final value at LO_READY. In reset the AC-coupled drivers drifted to their own trip points and all four outputs went high, so the release put a common-mode step of about 0.85 V on the eight quad gates, and the 10 uA replica recharged VB at about 4 mV/ns. The second driver stage now forces I and Q high and Ib and Qb low in reset, so each pair's mean stays near VDD/2. In the last whole signoff run VB is within 18 mV of its final value at LO_READY at every corner.
- A CI run failed on pending rows for the wake and active-current rows, because those rows had been met and signoff fails a pending row under which nothing fails. A row now leaves the pending list once it is met.
- A bare `signoff run` in a fresh checkout gave no wake or pd figures, because the sequencer views under build/seq did not exist yet. `make test` builds them first, and CI calls it.
- At ss_cold_lowrc the drivers reached only 15% swing with the LO at 2.67 GHz. In a `signoff sim` quad run driven at 5.34 GHz, the second driver stage (standard-threshold devices behind series reset devices) had its trip point well below the level that the lvt input stage settles at, so its output ran from 0 to 1.03 V. The divider gave 0.3 V of swing at ff_hot_low, where low poly and 85 C left its hold gain near one. The second stage is now an lvt inverter with the input stage's device types and ratio, so the trip points track at every corner, and the reset is a transmission gate across the output inverter. The latch pairs are now 8/0.15 lvt with 620 ohm loads and 60 uA into the VCK replica. In the crossings run (`make crossings`) the smallest wake swing is 97.3% at ff_hot_low with the LO at 2.65 GHz.
- A first resize for matching widened the latch pairs to 16/0.35 and the clock switches to 20/0.35, and a later one tripled the driver input stage. Both runs still gave a small quadrature error, but the divider had stopped dividing: a 4.88 GHz input gave a 1.7 to 2.0 GHz LO at tt and ff_hot. The quadrature figure alone cannot see this, so every later sizing run also checked that the LO was half the input. The driver input stage is now 16/6 with a 0.3 pF coupling capacitor, the largest load that the divider still drives to 5.9 GHz at every corner.
- Quadrature spread came mostly from the driver input stage. In 32-sample runs at ss_cold with mismatch switched off one block at a time (a local MC_MM_SWITCH in the block's subcircuit), the first sized design had an RMS skew of 1.0 degree, of which the input stage gave about 0.73 degree, the divider 0.59 and the buffer almost nothing. Its PMOS is now four times larger, and the divider pairs are short for speed. In 300 samples (`make quad-mismatch`, schematic) the sigma is 0.81 degree at ss_cold and 0.85 degree at ss_cold_lowrc.
- The IBIAS series switch dropped 236 mV at ss_cold. It now sits between the diode's drain and gate, so it carries only gate charge. In the crossings run the pin has 601 mV of headroom at its worst (ss_hot_low) and 620 mV at ss_cold.
- The quad gates overshot after divider release. The reset pulled one latch output low, so each driver input stored the reset offset on its coupling capacitor and the LO started with a skewed duty cycle, which pumped the gate couplings. In the crossings run GQ reached 2.17 V at ss_cold_high (ss, 1.98 V, -20 C). The reset device now shorts the two latch outputs, so the driver inputs settle at the running common mode, and the drivers' outputs sit at their trip point in reset. In a `signoff sim` wake run at ss_cold_high the highest gate is now 1.80 V.
- RSTI rides about 35 mV above VDD while DIV_RST is high, because the running clock couples into it through the reset devices. At 1.98 V it peaks at 2.04 V (wake run at ss_cold_high). The turn-on overshoot to 2.35 V that the first landing showed is gone, and a buf_4 holds the net. The residual ripple was not mended further.
- The VCO header dropped 43 mV at ss_cold. It now has three units.
- A planted fault that swaps the Q drivers' divider phases first crashed the quadrature measurement instead of failing its row. With Q leading, the falling Q edge of the last I cycle lies after the end of the run, and the measurement stopped on the missing edge. It now drops such a last cycle, and the planted fault reads 179.9 degrees on the extracted core at tt.
- The LO leakage stretch row went from -62 dBm on the first landing's schematic to -47.4 dBm at ss_cold_lowrc on the extracted core, while the schematic of this landing gives -109 dBm there. The drawn quads put the two gate bars on opposite sides of the switch row, so GP and GN couple unequally into RFP and RFN. The row gates nothing and is not mended yet.
- The first wake runs with the new drivers put the LO of band code 4 at 2.67 GHz at the low-capacitance corners, and the tune bench chose code 7, the end of the bank, at ss_cold_lowrc, ff_hot_low and tt_lowrc, with f_high only 4 MHz above 2.480 GHz at ff_hot_low. The fixed tank capacitors are now 7.7 um squares, so those corners choose code 5 and code 7 is spare. In the last whole run f_high is at least 2.519 GHz and f_low at most 2.348 GHz.
