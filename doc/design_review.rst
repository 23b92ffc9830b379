Design review findings
======================

This table tracks the findings of the design review of the plan (R1 to R12),
the cases of its second reading (S1 and S2), the review of the first
landing (L1 to L9), the review of the specification as built (T1 to T9) and
the review of the tank for a PLL (U1 to U6) and what drawing the VCO and the
buffer found (D1 to D5), and a wake case of the varactors (V1). For each one it gives the case that fails, the fix in the
circuit, logic or benches, and the run that covers it. Unless a row says
otherwise, its figures come from the last whole
``signoff run signoff/hohlo.toml``, the run whose table the README gives. In
that run the VCO, the buffer and lo_core are simulated as their extracted
layouts and the bias block, the headers and the coil as their schematics.
Rows U1 to U6 and older quote figures of the runs made when they were
closed, with the tank as a schematic. Figures of earlier runs that a row quotes as the failing
case came from the schematic alone.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 26 24

   * - Finding
     - Failing case
     - Fix
     - Covering run
     - Run made
   * - R1
     - The sequencer's flops and clock buffers toggle on CLK32 in power-down and take several uA at ff_hot.
     - CLK32 is gated at its root by PD, and every state flop stays in reset until a two-flop synchronizer releases it (``rtl/hohlo_seq.sv``).
     - The pd bench at ff_hot with CLK32 running and the synthesised sequencer as kit-cell transistors prints seq_ua. The wake bench releases PD 100 ps after a CLK32 rising edge. The logic bench that sweeps eight or more release phases belongs to the seq bench.
     - pd and wake: made. seq_ua is 0.012 uA of 0.377 uA at ff_hot, and ready_ns at ss_cold is 188.6 ns. The seq bench is not built yet and stands in the pending list.
   * - R2
     - The 100 uA bench current flows to VSS in power-down, and an ideal source into an opened pin stops the simulation.
     - A series switch (XSN, XSP in ``bias``) opens IBIAS from the diode in power-down. The benches feed IBIAS from a PMOS mirror with real compliance.
     - The pd bench at ff_hot prints ibias_ua beside idd_ua. The wake bench at ss_cold prints the tail current when DIV_RST falls.
     - Made. At ff_hot ibias_ua is 0.353 uA and idd_ua 0.025 uA. tail_rst_pct is 100.0% at ss_cold. The switch was later moved out of the pin's current path (L4).
   * - R3
     - A divider sized for 4.80 to 4.96 GHz miscounts at the ends of the tuning map and steers the band search.
     - The divider is sized for the whole map. The tune bench stops with an error when the divided LO is not half the VCO within 0.1% (``lo::is_half``, with its own tests).
     - The tune bench at every corner prints the VCO frequency, the code and varactor_peak_v. A divider sweep from 4.5 to 5.4 GHz at ss_cold and ff_hot.
     - Made. The tune bench now reads codes 0 and 7 from the tank alone and checks the division on every run of the chosen code. ``make divider-sweep`` divides 4.00 to 6.50 GHz at ss_cold_lowrc and 4.25 to 6.50 GHz at ff_hot_low on the schematic (``doc/divider_sweep.md``).
   * - R4
     - The quadrature mismatch budget does not close for 30 samples within 5 degrees.
     - The nominal error at ss_cold is held within 1.5 degrees and the mismatch sigma within 1.0 degree. The nominal error is 0.005 degrees at ss_cold in the quad bench.
     - The locked 30-sample quadrature_mismatch row at ss_cold, and a 300-sample target outside CI that records sigma.
     - Made. See L2. The 300-sample sigma is 0.81 degree at ss_cold.

Minor findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 26 24

   * - Finding
     - Failing case
     - Fix
     - Covering run
     - Run made
   * - R5
     - A varactor gate that follows VDD overstresses its oxide at ff_hot, and its C-V centre moves with VDD.
     - The varactors are AC-coupled through MIM and biased at VVAR (about 1.15 V from the bias block) through res_high_po.
     - The tune bench prints varactor_peak_v at every corner. The project row varactor_stress holds it to 1.98 V.
     - Made. The worst is 1.121 V at ss_cold.
   * - V1
     - A wake with VCTRL at 1.6 V and VDD at 1.98 V: the VCO rail's turn-on kicks the low varactor section's gate above the oxide maximum.
     - None.
     - None. varactor_stress holds the steady state only.
     - The case fails.
   * - R6
     - VB and the mirror are not settled by the end of the bias slot, and no wake row sees it.
     - VB is charged by a tenfold replica until VCO_EN. In reset each driver's output inverter is closed on itself, so all four outputs sit at their running mean and the divider release puts no common-mode step on the quad gates. Before the first fix of this kind VB sat 270 mV below its final value at LO_READY at tt.
     - The wake bench prints vb_err_mv at LO_READY and tail_rst_pct when DIV_RST falls, at every corner. The project rows wake_vb_settled (within 30 mV) and wake_tail_settled (95 to 105%) hold them.
     - Made. vb_err_mv is 6.7, 10.9, 3.9, 6.8 and 6.6 mV at the five corners. tail_rst_pct is 99.8 to 100.8%.
   * - R7
     - AC-coupled quad gates and band-bank nodes swing below VSS, so an NMOS pull-down on them conducts backwards.
     - No NMOS pull-down sits on an AC-coupled node. PD pulls VB, and the off bank nodes are biased to the gated VDD through res_high_po.
     - The quad bench prints gate_dc_minus_vb_mv at every corner. The gain bench does not print it.
     - Made. 5.5, 8.2, 3.8, 3.5 and 3.6 mV at tt, ss_cold, ff_hot, ss_cold_lowrc and ff_hot_low.
   * - R8
     - The model bench's own VCO transient has no start-up kick.
     - The model bench runs its tank transient with the tuning bench's own deck and seeded trrandom kick.
     - The model bench prints vco_amplitude_v, read from the run's own waveform before any frequency, and fails below 0.2 V.
     - Made. The tank amplitude was 0.545 to 0.621 V and fdiv_err_pct 0.11 to 0.15% at the five corners.
   * - R9
     - Bridges at a fixed level leave the hvt headers partly on, so the rails charge in power-down and the wake looks faster than it is.
     - The d_cosim bridges drive kit inverters and buffers on VDD, and PD is high for 125 ns before release. Each header now also has an NMOS that holds its rail at VSS in power-down. Before that fix the bias rail floated at 731 mV at tt.
     - The wake bench prints rails_pd_mv, the highest of the three gated rails over the 2 ns before PD falls. The project row wake_rails_off holds it within 50 mV.
     - Made. Below 0.002 mV at every corner.
   * - R10
     - With VDD ramping while PD is low, the registers start anywhere and LO_READY can be high with VCO_EN low.
     - The datasheet requires PD high while VDD ramps. The random-state run found LO_READY high with VCO_EN low in 20 of 256 power-ups with PD low, so LO_READY is now gated with VCO_EN.
     - The seq bench's random-state run (256 power-ups with PD high first and 256 with PD low), held by the project row sequencer_random_state.
     - Made. No violation in the last whole run.
   * - R11
     - The MIM spread is larger than the plan's 11%, so the chosen code can land on the end of the bank.
     - The bank is sized from the kit model at the extremes, with a spare code at each end at tt.
     - The tune bench reports the chosen code at ss_cold and ff_hot.
     - Made. The codes are 3, 1, 5, 5 and 5 at tt, ss_cold, ff_hot, ss_cold_lowrc and ff_hot_low in the last whole run.
   * - R12
     - An exhaustive band search of sixteen transients can pass the 30-minute limit of a run.
     - The search estimates the code from codes 0 and 7 at 0.9 V, verifies it at both ends of the control range and tries one neighbour on a miss, so it runs at most six transients.
     - The per-run times at ss_cold in the CI log.
     - In part. The CI log gives only the whole spec check's time. In the last whole run the tune bench at ss_cold ran four transients in 6.7 minutes, 1.3 to 1.9 minutes each, as read from its file times.

Second reading of the plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 26 24

   * - Case
     - Failing case
     - Fix
     - Covering run
     - Run made
   * - S1
     - With a dead or late VCO the divider runs free in quadrature, and the wake rows could pass without a valid LO.
     - The wake measurement checks at LO_READY that the tank is at 90% of its final amplitude and that the LO is half the VCO frequency within 0.5%. Without both it prints vco_ok = 0 and no swing, quadrature or awake figure.
     - The wake bench at every corner. The project row wake_vco_started holds vco_ok at 1.
     - Made. vco_ok is 1 at every corner. In a ``signoff sim`` run at ss_cold with the VCO tail gate tied to VSS in a scratch copy, the divider ran free at 2.375 GHz within 0.1 degree of quadrature, but the drivers reached only 7.7% swing. That run printed vco_ok = 0 and no swing, quadrature or awake figure.
   * - S2
     - Tune, quad and gain are judged with bench sources standing in for the bias block and headers.
     - The tune, quad, gain and leak benches instantiate ``lo_chain``, which holds the bias block, the three headers and the kit enable buffers, fed only from VDD, the 100 uA IBIAS source and the enables.
     - The tune, quad, gain and leak benches at every corner.
     - Made. Every tuning, quadrature and gain row is met at every corner.

Review of the first landing
---------------------------

The first landing was read as netlists and waveforms and run at crossings of
the range. Two of those crossings, ss_cold_lowrc and ff_hot_low, are now
corners of every row. Figures in this table come from the schematic, in the
runs that each row names.

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 26 24

   * - Finding
     - Failing case
     - Fix
     - Covering run
     - Run made
   * - L1
     - At ss_cold_lowrc the smallest driver swing at LO_READY is 15.4% with the LO at 2.67 GHz, the conversion gain -6.004 dB and the driver loop margin 56.6 degrees. At ff_hot_low the swing is 29.9%.
     - The driver's second stage copies the lvt input stage, the reset is a transmission gate across the output inverter, and the latch pairs are 8/0.15 lvt with 620 ohm loads and twice the clock-switch bias.
     - Every row at the five corners, and ``make crossings`` at seven more crossings of the range.
     - Made. In the last whole run, with lo_core extracted, the smallest wake swing is 95.3% at ss_cold_lowrc, the lowest conversion gain -3.93 dB at ff_hot_low and the smallest loop margin 80.0 degrees at ss_cold_lowrc. The crossings record is in ``doc/crossings.md``.
   * - L2
     - The 30 samples at ss_cold have an RMS skew of 1.63 degrees against a budget of 1.0, and the worst of 30 at ss_cold_lowrc is 4.87 degrees.
     - Block-by-block runs showed the driver input stage and the divider setting the spread. The input stage PMOS is four times larger.
     - The locked 30-sample row at ss_cold and ss_cold_lowrc, and ``make quad-mismatch`` with 300 samples at both.
     - Made. The 300-sample runs on the schematic give a sigma of 0.81 degree at ss_cold and 0.85 degree at ss_cold_lowrc, worst samples 2.03 and 2.12 degrees. The worst of the 30 locked samples with lo_core extracted is 2.24 degrees.
   * - L3
     - Off band-bank nodes biased at VDDV carry the tank swing and reach 2.26 V at ff_hot.
     - Each off band node sits at 0.6 VDDV on its own poly divider (200 kohm to VDDV, 300 kohm to VSS). VVAR was not used, because an on switch would pull it down with the band code.
     - The tune bench prints band_peak_v at every corner. The project row band_switch_stress holds it to 1.98 V.
     - Made. The highest band-node peak is 1.598 V at ff_hot in the last whole run.
   * - L4
     - The IBIAS series switch drops 236 mV at ss_cold and starves the bench source.
     - The switch sits between the diode's drain and gate, so it carries only gate charge.
     - The wake bench prints ibias_headroom_mv at every corner. The project row ibias_headroom holds it at 400 mV or more.
     - Made. The least headroom is 619.8 mV at ss_cold and ss_cold_lowrc in the last whole run.
   * - L5
     - The quad gates reach 2.22 V at divider release at ff_hot.
     - The reset shorts the latch outputs, so the driver inputs store no offset, and the driver outputs sit at their trip point in reset.
     - The wake bench prints gate_peak_v from PD release to the end of the run. The project row wake_gate_stress holds it to 1.98 V.
     - Made. The highest quad gate in the wake bench is 1.550 V at ss_cold in the last whole run. In the crossings record it reached 2.17 V at ss_cold_high (1.98 V) before the latch reset was changed. That crossing is now the project row quad_gate_stress_high_supply, the quad bench at ss_cold with VDD at 1.98 V, which gave 1.809 V.
   * - L6
     - RSTI reaches 2.35 V at VCO_EN at ff_hot.
     - RSTI is driven by a buf_4. The turn-on overshoot is gone, and a clock ripple of about 35 mV over VDD remains while DIV_RST is high.
     - The wake bench prints rsti_peak_v. No row holds it.
     - Not made in full. In the crossings record RSTI peaks at 2.072 V at ss_cold_high, 2.052 V at ff_cold_high and 2.046 V at ff_hot_highrc, a ripple while DIV_RST is high. No row holds it, and it stands in the pending list.
   * - L7
     - The VCO header drops 43 mV at ss_cold.
     - The VCO header has three units.
     - The wake bench at ss_cold.
     - Made, with the run of the other wake rows.
   * - L8
     - The wake bench runs band code 4 at every corner, so the LO lies outside 2.400 to 2.480 GHz.
     - The wake bench is a command bench that picks the code nearest 2.44 GHz at VCTRL = 0.9 V from two tank runs at codes 0 and 7, as the tuning bench estimates its code.
     - The project row wake_lo_in_band holds the LO at LO_READY within 2.400 to 2.480 GHz at every corner.
     - Made. The wake bench picked codes 4, 2, 6, 7 and 6 at tt, ss_cold, ff_hot, ss_cold_lowrc and ff_hot_low, and the LO was 2.430 to 2.460 GHz.
   * - L9
     - The d_cosim bridges switch in 10 ps and kick LO_READY below VSS.
     - The d_cosim output bridges have 100 ps edges, as a kit flop's output has. The undershoot remained at -0.30 V with a bare LO_READY, because the buf_2 output was unloaded, so the wake bench now loads LO_READY with a receiver's inv_2 and 20 fF.
     - The wake bench prints ready_low_mv, and the project row wake_ready_undershoot holds it above -100 mV.
     - Made. The lowest LO_READY was -42.8 mV, at ss_cold and ss_cold_lowrc.

Review of the specification as built
------------------------------------

The landed design, with every row met at the five corners, was read as a tank
for the charge-pump PLL that is its later work. T1 to T3 are serious and T4 to
T9 minor. Figures in the failing cases come from the last whole run before
these fixes.

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 26 24

   * - Finding
     - Failing case
     - Fix
     - Covering run
     - Run made
   * - T1
     - In the chosen code the LO crosses 2.400 and 2.480 GHz at VCTRL 0.61 and 0.79 V at tt and 0.30 and 0.46 V at ss_cold_lowrc. KVCO is about 500 MHz/V in band and 5 MHz/V from 1.1 to 1.6 V, because the varactor gates sit at 200 uA into a poly resistor and one varactor spans three times what a code needs.
     - VVAR is a varactor-type replica's gate-source voltage above VMID (``bias``), so the C-V step tracks the threshold and sits near VMID. The varactor is two sections of 62 um a side, the second biased at 0.6 VVAR, so the two steps add to one broad slope. The tune bench finds the VCTRL of 2.400 and 2.480 GHz in the chosen code to within a few mV, with KVCO at both, from tank runs that close a bracket from both sides (``tests/tune.test``).
     - The tune bench at every corner. The project rows tune_band_low_control (0.4 V or more), tune_band_high_control (1.4 V or less) and tune_band_span (0.3 V or more).
     - Made. In the chosen code 2.400 GHz lies at 0.465 to 0.692 V and 2.480 GHz at 0.800 to 1.101 V over the five corners, at least 0.335 V apart (ss_cold), with KVCO of 125 to 269 MHz/V at the band edges. At ss_cold the band sits lowest, 0.065 V inside the window, because VVAR meets its source's headroom there.
   * - T2
     - About 40 fF of differential tank capacitance would leave ss_cold with no code that reaches 2.480 GHz. The coil model has no capacitance, and the tank wiring is 15 fF a side.
     - The coil carries 56 fF across its ends (self-resonant near 15 GHz), and the tank wiring estimate is 40 fF a side, worked out in ``vco`` from the extracted lo_core's 0.29 fF per um of device. The fixed capacitors put the band centre between codes 1 and 6 at every corner.
     - The project rows tune_spare_codes (chosen code 1 to 6) and bank_centre_code (the fractional code of 2.44 GHz at 0.85 V, 1 to 6). ``make crossings`` runs the tune bench with 50 fF more on each tank side at ss_cold and ff_hot.
     - Made. The chosen codes are 3, 1, 5, 5 and 5 and the bank centre code runs from 1.65 (ss_cold) to 5.81 (ss_cold_lowrc). With 50 fF more a side every tuning row still holds at ss_cold and ff_hot, but the centre code at ss_cold falls to 0.83 (``doc/crossings.md``), and at the ff_hot_highrc crossing it is 0.80 without the extra capacitance. That crossing stands in the pending list.
   * - T3
     - The LO benches drive the buffer at 0.90 V differential peak, where the tank gives 0.545 to 0.621 V.
     - ``benches/lo_drive.inc`` drives the buffer at 0.55 V differential peak (``lo_drive_diff``), below the smallest tank amplitude at any corner, and every bench that includes it prints lo_drive_diff_v. The buffer's loads went from 650 to 430 ohm with 2.2 mA, so its output pole into the divider coupling is above 2.5 GHz.
     - The project row tank_amplitude_drive holds the smallest tank amplitude in the chosen code's tuning runs at 0.55 V or more. The locked quadrature, mismatch, gain and leakage rows at their corners, and ``make quad-mismatch``.
     - Made. The smallest tank amplitude is 0.662 V (ff_hot_low), at or above the 0.55 V drive at every corner. The LO rows are met at the new drive. The 300-sample skew sigma is 1.17 degrees at ss_cold and 1.23 at ss_cold_lowrc, above the 1.0 degree budget, and stands in the pending list (``doc/quad_mismatch.md``).

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 26 24

   * - Finding
     - Failing case
     - Fix
     - Covering run
     - Run made
   * - T4
     - The divider reset draws 2.9 mA more than running at tt, and the datasheet does not say so.
     - The wake bench prints idd_reset_ma over the last 10 ns of the reset, and the datasheet gives it.
     - The wake bench at every corner.
     - Made. The wake bench gives 12.1 mA in reset against 11.4 mA awake at tt, and 9.6 to 14.7 mA in reset over the five corners. The reset current was stated, not lowered.
   * - T5
     - Duty cycle and I/Q overlap at the quads are not measured.
     - The quad bench prints each gate's share of the period above VB (``lo::share_above``) and the largest I/Ib and I/Q overlaps (``lo::largest_overlap``), with their own tests.
     - The quad bench at every corner.
     - Made. At tt each gate is above VB for 53.0% of the period, I and Ib overlap for 6.1% and I and Q for 28.5%. Over the five corners the overlaps are 3.9 to 9.6% and 27.3 to 30.2%.
   * - T6
     - The model is compared with transistors only at VCTRL = 0.9 V, on the plateau.
     - The model bench also compares the divided LO at the simulated control voltage of steepest slope in the chosen code, and model_agreement takes the worse of the two.
     - The model bench at every corner.
     - Made. The steep point is 0.7 or 0.8 V in the chosen code, and model_agreement is 0.094 to 0.164% over the five corners.
   * - T7
     - The datasheet calls LO_READY a sign that I and Q are ready, but it is a counted delay that rises even with a dead VCO.
     - The datasheet says that LO_READY is a counted delay and under which conditions the rows guarantee the LO at that moment.
     - Read in the datasheet.
     - Made.
   * - T8
     - RSTI peaks at 2.072 V at ss, 1.98 V, -20 C with high R and C.
     - XE5 and XE6 run from VDDD, a header drop below VDD, and 0.1 pF on RSTI holds the ripple and the release kick inside that drop. The quad bench prints rsti_peak_v.
     - The project row rsti_stress_high_supply, the quad bench at ss_cold with VDD at 1.98 V, 1.98 V or less.
     - Made. rsti_peak_v is 1.960 V at ss_cold with VDD at 1.98 V, and the crossings give at most 1.963 V.
   * - T9
     - The model's input P1dB at tt is +7.4 dBm, about 3.6 dB above a transistor sweep of the gain bench.
     - The model takes its quad gate from the chain's own run in place of an ideal square driver, adds the RF source's series coil and integrates the switch conductance along the channel. The compress bench runs the gain bench's circuit at four RF levels at tt beside the model's own sweep.
     - The project row compression_model_agreement, the model's P1dB minus the transistors', within 1 dB at tt.
     - Made. At tt the transistor sweep gives +5.34 dBm and the model +4.97 dBm, a difference of -0.37 dB.

Review of the tank for a PLL
----------------------------

The tank that centred the band was read again as the VCO of a charge-pump
PLL, in short tank runs at the locked corners with lo_core extracted. U1 and
U2 are serious and U3 to U6 minor. Figures in the failing cases come from
those runs on the earlier design, and noise figures from .noise are
estimates.

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 26 24

   * - Finding
     - Failing case
     - Fix
     - Covering run
     - Run made
   * - U1
     - The varactor bias rides on the supply. At ss_cold VVAR's PMOS source sits in triode with 0.134 V across it, and the LO moves by -120 MHz/V with VDD in code 1 at VCTRL 0.65 V (1.62 to 1.72 V), and by -52 MHz/V at tt.
     - VCTRL biases every varactor gate through its resistor, and the three sections hold their channels at VSS, VVAR1 and VVAR2 from a ladder fed by an lvt mirror copy of the bench current (``bias``). The LO now falls as VCTRL rises. The tune bench prints the bias devices' saturation margin and VVAR1 and VVAR2.
     - The project rows tune_supply_pushing (at most 40 MHz/V in magnitude at tt and ss_cold, from tank runs at two supplies) and varactor_bias_headroom (at least 100 mV at every corner).
     - Made. The pushing is 18 to 25 MHz/V over the five corners and 19 to 24 MHz/V at the crossings. The bias devices keep at least 458 mV above their saturation voltage (ss_cold).
   * - U2
     - The top of the window does not tune, 9 to 30 MHz/V above about 1.2 V, and at ss_cold_lowrc no code covers the band inside 0.4 to 1.4 V if the drawn tank is 15 to 20 fF a side lighter than estimated.
     - The three C-V steps lie near 0.55, 0.92 and 1.35 V at tt, so the chosen code tunes across the whole window. The tune bench prints KVCO at 0.4, 0.8 and 1.2 V and the overlap of the chosen code with each neighbour inside the window. The fixed tank capacitors were re-centred to 5.55 um.
     - The project row tune_code_overlap (at least 100 MHz at every corner). ``scripts/tank_margin.tcl`` with 20 fF less and 50 fF more a side at ss_cold, ss_cold_lowrc and ff_hot.
     - Made. The overlap is at least 123 MHz at the five corners and 102 MHz at the ff_hot_highrc crossing. Every tuning row holds in all six margin runs (``doc/crossings.md``).
   * - U3
     - The varactor bias lines carry 28.5 and 21.5 nV/rtHz at 1 MHz at ss_cold, an estimated -110 dBc/Hz at 1 MHz from VVAR alone, about 12 dB above a Leeson estimate of the tank.
     - The ladder levels reach the varactors through 800 kohm and 10 pF (VVAR1) or 7 pF (VVAR2), with MIMs at the varactors for the channel current at twice the VCO frequency. Switches bypass the filters until VCO_EN rises and again while DIV_RST is high, so the levels settle during the wake.
     - The model bench prints the bias network's FM noise at 1 MHz from .noise beside a Leeson estimate, both estimates. The project row wake_varactor_levels_settled holds the filtered levels within 10 mV of their ladder at LO_READY.
     - Made. At tt the lines give an estimated -131.6 dBc/Hz at the LO and the gate resistors -126.0 dBc/Hz, against a Leeson estimate of -119.7 dBc/Hz (noise factor 2 assumed). Over the five corners the bias network gives -124.1 to -125.4 dBc/Hz against -118.4 to -120.4 dBc/Hz. The level error at LO_READY is at most 5.6 mV in magnitude over the corners and crossings.
   * - U4
     - The tank margin is run only with added capacitance, but the gap of U2 opens with less.
     - ``scripts/tank_margin.tcl`` runs the tune bench with 20 fF less and 50 fF more on each tank side, at ss_cold, ss_cold_lowrc and ff_hot.
     - ``make crossings``, which ends with the margin runs.
     - Made. All six runs hold every tuning row, with the band at least 0.16 V inside the window (``doc/crossings.md``).
   * - U5
     - The VCO header drops 39 mV at ss_cold against the plan's 30 mV.
     - The VCO header has eight units. Five met 30 mV at ss_cold, but the fast crossings gave 31 to 41 mV with five.
     - The project row vco_header_drop (at most 30 mV at every corner), from the tune bench's operating point.
     - Made. The drop is at most 14 mV at ss_cold and 25 mV at ff_hot_low and ff_hot_lowhigh.
   * - U6
     - The 300-sample quadrature sigma of the extracted core, 1.17 and 1.23 degrees, is above the 1.0 degree budget, and nothing in the last change explains its rise from 0.81 and 0.85 degrees on the schematic core.
     - No fix in this change. The driver input stage, which sets most of the spread, is to be enlarged when lo_core is next drawn.
     - ``make quad-mismatch``.
     - Not run again. The figures stand in the pending list as quad_mismatch_sigma.

Review of the drawn tank and buffer
-----------------------------------

The VCO and the buffer were drawn and extracted, capacitance only, and put
back into every bench. D1 and D5 are serious and D2 to D4 minor. The failing cases
come from ``signoff sim`` runs of the first drawn VCO.

.. list-table::
   :header-rows: 1
   :widths: 6 22 22 26 24

   * - Finding
     - Failing case
     - Fix
     - Covering run
     - Run made
   * - D1
     - The drawn tank is slower than its 40 fF wiring estimate. At tt in band code 3 and VCTRL 0.85 V the VCO runs at 4.741 GHz extracted against 4.919 GHz with the estimate. Extraction adds 24 fF a side to VSS, 12 fF across the tank, 9 fF a side to the tail, and 15 to 17 fF between the plates of each coupling capacitor beside the MIM device. The bank centre code falls to 0.79 at ss_cold.
     - The fixed tank capacitors went from 5.55 to 4.65 um, and then to 5.25 um with the smaller bank units of D5. The tank wiring estimate is gone from the VCO, and the LO chain keeps 5 fF a side for the route from the tank pins to the buffer.
     - The locked tuning rows and the project rows bank_centre_code, tune_spare_codes, tune_code_overlap and tank_amplitude_drive, on the extracted VCO, buffer and lo_core. ``make crossings`` with the tank-margin runs.
     - Made. In the last whole run the bank centre runs from 1.92 (ss_cold) to 5.60 (ss_cold_lowrc), the chosen codes from 2 to 5, and the overlap is at least 133 MHz at the five corners. At the seven crossings the centre runs from 1.44 to 5.36 (``doc/crossings.md``).
   * - D2
     - The kit's MIM brings its bottom plate up to fourth metal along its right edge. A top-plate stub of the left decoupling MIM crossed that edge and shorted VVAR1 to VSS.
     - The left MIM is drawn flipped, and every top-plate connection of the VCO leaves on the plate's left side.
     - LVS in ``signoff run signoff/vco.toml``.
     - Made. LVS matches, with zero DRC errors in both decks.
   * - D3
     - The model bench read the extracted VCO as a netlist of single fingers and parasitic capacitors. It refused a varactor drawn as five devices on one gate, and a block that took a gate's capacitor to another section's gate left that gate floating.
     - The model takes every finger on one gate as one varactor, and a capacitor to a net that a block leaves out goes to VSS in that block.
     - The meas tests model-sections-fingers and model-group-far-capacitor, and the model_agreement row.
     - Made. model_agreement is 0.03 to 0.10% over the five corners.
   * - D4
     - The wake bench read the tail current from the schematic's XM3, which the extracted VCO numbers afresh, so the wake run wrote no waveform.
     - The wake bench reads the tail current where it enters the coil's centre tap.
     - The row wake_tail_settled.
     - Made. It is 99.95 to 100.14% over the five corners.
   * - D5
     - The drawn bank's steps are unequal. At ff, 1.98 V, 85 C with high R and C the chosen code 2 steps 92 MHz from code 1 and 66 MHz to code 3, so its overlap with code 1 is 91 MHz against the 100 MHz of tune_code_overlap. Extraction couples the band nodes to each other by 5 to 9 fF and gives them 11, 14 and 31 fF to VSS, which is not in binary proportion.
     - The unit capacitor went from 5.6 to 5.0 um and the fixed tank capacitors from 4.65 to 5.25 um, so every step is about a fifth smaller and the bank is centred again. The band tracks were spread to 1 um gaps.
     - tune_code_overlap at the five corners, and ``make crossings`` at the seven crossings.
     - Made. The overlap is at least 133 MHz at the five corners and 107 MHz at ff_hot_highrc, the tightest crossing, in place of 91 MHz.

