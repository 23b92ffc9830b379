# Design notes

- Divider latches lost their state: the clock switches were DC-biased from the buffer in triode, so the pairs ran at 0.6 V overdrive with hold gain below one. The clock is now AC-coupled and biased from an lvt replica (VCK), and the loads are about 800 ohm.
- LO driver input loop had 49 degrees of phase margin at ss_cold: a standard-threshold self-biased inverter sits near weak inversion at 1.62 V and -20 C. The input stage is now lvt.
- VVAR rose by several hundred mV when the VCO rail came up, because the varactor coupling pushed about 2 pC into a 27 kohm source. VVAR is now 200 uA into about 5.9 kohm with 5 pF.
- The tune transient stopped with a too-small timestep when a trrandom step coincided with a PWL breakpoint. The kick step is 9.973 ps.
- The gated rails floated in power-down. In a `signoff sim` run of the wake bench at tt on the schematic, the bias rail sat at 731 mV and the divider rail at 140 mV before PD fell, where each header's off-current met its load's. Each header unit now has an NMOS that holds its rail at VSS while the header is off. In the last whole signoff run the highest rail is below 0.002 mV at every corner.
- In the same run VB fell to near 0 V when the divider was released and was still 270 mV below its final value at LO_READY. In reset the AC-coupled drivers drifted to their own trip points and all four outputs went high, so the release put a common-mode step of about 0.85 V on the eight quad gates, and the 10 uA replica recharged VB at about 4 mV/ns. The second driver stage now forces I and Q high and Ib and Qb low in reset, so each pair's mean stays near VDD/2. In the last whole signoff run VB is within 18 mV of its final value at LO_READY at every corner.
- A CI run failed on pending rows for the wake and active-current rows, because those rows had been met and signoff fails a pending row under which nothing fails. A row now leaves the pending list once it is met.
- A bare `signoff run` in a fresh checkout gave no wake or pd figures, because the sequencer views under build/seq did not exist yet. `make test` builds them first, and CI calls it.
