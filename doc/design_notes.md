# Design notes

- Divider latches lost their state: the clock switches were DC-biased from the buffer in triode, so the pairs ran at 0.6 V overdrive with hold gain below one. The clock is now AC-coupled and biased from an lvt replica (VCK), and the loads are about 800 ohm.
- LO driver input loop had 49 degrees of phase margin at ss_cold: a standard-threshold self-biased inverter sits near weak inversion at 1.62 V and -20 C. The input stage is now lvt.
- VVAR rose by several hundred mV when the VCO rail came up, because the varactor coupling pushed about 2 pC into a 27 kohm source. VVAR is now 200 uA into about 5.9 kohm with 5 pF.
- The tune transient stopped with a too-small timestep when a trrandom step coincided with a PWL breakpoint. The kick step is 9.973 ps.
