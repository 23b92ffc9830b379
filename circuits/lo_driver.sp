* LO driver, CML to rail-to-rail

* Self-biased input inverter, feedback resistor from RB to X
* Its Vt mismatch moves the small-signal delay of the phase, so its area is
* set by the quadrature spread and its input load by the divider's speed.
.subckt lo_selfbias VDDD VSS IN X Y RB
XC IN X sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ 0.3 pF, three times the inverter input
XF RB X VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 18 kohm, settles the input in a few ns after reset
XP Y X VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ lvt keeps the stage in strong inversion at ss_cold, area sets the phase spread
XN Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ ratio to XP puts the trip point near mid-rail
.ends lo_selfbias

* Gain stage with the input stage's trip point
* The same device types and ratio as lo_selfbias, so the DC level that the
* input stage settles at is exactly this stage's trip point at every corner and
* the duty cycle survives the 1.62 V end.
.subckt lo_amp VDDD VSS A Y
XP Y A VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the input stage
XN Y A VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ same ratio as the input stage
.ends lo_amp

* Output inverter
.subckt lo_inverter VDDD VSS A Y
XP Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ reaches 95% swing into the quad coupling at 2.7 GHz, ff_hot_low
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half the PMOS, equal edges
.ends lo_inverter

* One LO phase, inverting, with a weak tie to its complement
* In reset the transmission gate closes the output inverter on itself, so OUT
* sits at the inverter's trip point, which is the running mean of a 50% LO.
* The quad coupling then charges to its running value before the divider
* starts, and neither the gates nor VB step at release.
.subckt lo_driver VDDD VSS IN OUT G TIE TIEB RST RSTB
XS VDDD VSS IN X Y1 Y1 lo_selfbias
XA VDDD VSS Y1 TIE lo_amp
XO VDDD VSS TIE OUT lo_inverter

* Close the output inverter in reset
XTN TIE RST OUT VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ outpulls XA, which is half of XO's width
XTP TIE RSTB OUT VDDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XTN, holds the trip point near mid-rail

* Tie to the complementary phase
XWP TIEB TIE VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ a tenth of XA's PMOS, pulls the pair to complementary edges without fighting them
XWN TIEB TIE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, as XWP

* Couple to the quad gates
XC OUT G sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 85% of the swing reaches two switch gates
.ends lo_driver
