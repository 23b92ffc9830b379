* LC oscillator core
.subckt vco VDDV VSS TP TN NBIAS VCTRL VVAR B0 B1 B2

* Cross-couple the pair on the tank
XM1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ start-up loop gain above two at ss_cold
XM2 TN TP TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to XM1

* Mirror the bias diode into the tail
XM3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=20 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 20 copies of the 100 uA diode unit, 2 mA

* Couple the varactor gates to the tank
* Keep the gate bias resistors near 2.6 kohm. VDDV rising kicks the gates up through the
* coupling MIM, and these resistors set how fast they return to VVAR.
XC1 TP GP sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 1.2 times the varactor maximum, limits the power-up kick
XC2 TN GN sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ matched to XC1
XR1 GP VVAR VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ about 2.6 kohm, settles the power-up kick in a few ns
XR2 GN VVAR VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ matched to XR1

* Tune with inversion-mode varactors
XM4 VCTRL GP VCTRL VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ span near 500 MHz per code at tt
XM5 VCTRL GN VCTRL VSS sky130_fd_pr__nfet_01v8 w=160 l=0.5 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22 $ matched to XM4

* Add the fixed tank capacitance
XC3 TP TN sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ puts tt on code 3 or 4, so low-C corners at 1.62 V keep code 7 spare
XC4 TN TP sky130_fd_pr__cap_mim_m3_1 w=7.7 l=7.7 $ reversed copy of XC3 for symmetric plate parasitics

* Lower the frequency with each high band bit
* Each band node sits at 0.6 VDDV on its own poly divider, so an open switch stays
* reverse biased and its drain peaks near 1.6 V at ff_hot. The nodes are not biased
* from VVAR, because the on switches would pull VVAR down and VVAR is already up
* when VDDV rises and kicks the nodes through the MIM.

* Switch band bit 0
XCP00 TP BANDP0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ unit step, about 110 MHz at tt
XMP0 BANDP0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit Q near 15 at ss_cold
XRP0 BANDP0 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBP0 BANDP0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV
XCN00 TN BANDN0 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ unit step, about 110 MHz at tt
XMN0 BANDN0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit Q near 15 at ss_cold
XRN0 BANDN0 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBN0 BANDN0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV

* Switch band bit 1
XCP10 TP BANDP1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ binary copy of the unit
XCP11 TP BANDP1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ binary copy of the unit
XMP1 BANDP1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with the unit count
XRP1 BANDP1 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBP1 BANDP1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV
XCN10 TN BANDN1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ binary copy of the unit
XCN11 TN BANDN1 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ binary copy of the unit
XMN1 BANDN1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with the unit count
XRN1 BANDN1 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBN1 BANDN1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV

* Switch band bit 2
XCP20 TP BANDP2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ binary copy of the unit
XCP21 TP BANDP2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ binary copy of the unit
XCP22 TP BANDP2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ binary copy of the unit
XCP23 TP BANDP2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ binary copy of the unit
XMP2 BANDP2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with the unit count
XRP2 BANDP2 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBP2 BANDP2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV
XCN20 TN BANDN2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ binary copy of the unit
XCN21 TN BANDN2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ binary copy of the unit
XCN22 TN BANDN2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ binary copy of the unit
XCN23 TN BANDN2 sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ binary copy of the unit
XMN2 BANDN2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with the unit count
XRN2 BANDN2 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBN2 BANDN2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV

* Estimate the tank wiring
CwP TP VSS 15f $ tank wire estimate
CwN TN VSS 15f $ tank wire estimate

.ends vco
