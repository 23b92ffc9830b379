* LC oscillator core
.subckt vco VDDV VSS TP TN NBIAS VCTRL VVAR B0 B1 B2

* Cross-couple the pair on the tank
XM1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ start-up loop gain above two at ss_cold
XM2 TN TP TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to XM1

* Mirror the bias diode into the tail
XM3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 25 copies of the 100 uA diode unit, 2.5 mA keeps 0.6 V of swing in the top codes at ss_cold

* Couple the varactor gates to the tank
* Keep the gate bias resistors near 2.6 kohm. VDDV rising kicks the gates up through the
* coupling MIM, and these resistors set how fast they return to their bias.
XC1 TP GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ about 1.5 times the section maximum, so the gate sees most of the swing
XC2 TN GN sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matched to XC1
XR1 GP VVAR VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ about 2.6 kohm
XR2 GN VVAR VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ matched to XR1
XC5 TP GPL sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ same coupling for the low section
XC6 TN GNL sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matched to XC5
XR5 GPL VVARL VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ same settling as XR1
XR6 GNL VVARL VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ matched to XR5

* Bias the low section at 0.6 VVAR
* The two sections step about 0.55 V apart, so their C-V steps add to one
* broad slope over the control range and no part of it is steeper than the
* PLL can take.
XRA VVAR VVARL VSS sky130_fd_pr__res_high_po w=0.69 l=40 $ about 19 kohm, 30 uA from VVAR
XRB VVARL VSS VSS sky130_fd_pr__res_high_po w=0.69 l=60 $ about 29 kohm, ratio 0.6 tracks VVAR
XCL VVARL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 1.7 pF holds VVARL against the gate charge

* Tune with inversion-mode varactors in two staggered sections
XM4 VCTRL GP VCTRL VSS sky130_fd_pr__nfet_01v8 w=62 l=0.5 nf=6 ad=8.99 as=11.99 pd=63.74 ps=84.99 $ high section, both sections give about 210 MHz per code at tt
XM5 VCTRL GN VCTRL VSS sky130_fd_pr__nfet_01v8 w=62 l=0.5 nf=6 ad=8.99 as=11.99 pd=63.74 ps=84.99 $ matched to XM4
XM6 VCTRL GPL VCTRL VSS sky130_fd_pr__nfet_01v8 w=62 l=0.5 nf=6 ad=8.99 as=11.99 pd=63.74 ps=84.99 $ low section, same device as the high one
XM7 VCTRL GNL VCTRL VSS sky130_fd_pr__nfet_01v8 w=62 l=0.5 nf=6 ad=8.99 as=11.99 pd=63.74 ps=84.99 $ matched to XM6

* Add the fixed tank capacitance
XC3 TP TN sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ centres the bank between code 1.6 at ss_cold and 5.8 at ss_cold_lowrc
XC4 TN TP sky130_fd_pr__cap_mim_m3_1 w=6.7 l=6.7 $ reversed copy of XC3 for symmetric plate parasitics

* Lower the frequency with each high band bit
* Each band node sits at 0.6 VDDV on its own poly divider, so an open switch stays
* reverse biased and its drain peaks near 1.6 V at ff_hot. The nodes are not biased
* from VVAR, because the on switches would pull VVAR down and VVAR is already up
* when VDDV rises and kicks the nodes through the MIM.

* Switch band bit 0
XCP00 TP BANDP0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ unit step, 50 MHz or more at the low end of the bank
XMP0 BANDP0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit Q near 15 at ss_cold
XRP0 BANDP0 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBP0 BANDP0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV
XCN00 TN BANDN0 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ unit step, 50 MHz or more at the low end of the bank
XMN0 BANDN0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit Q near 15 at ss_cold
XRN0 BANDN0 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBN0 BANDN0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV

* Switch band bit 1
XCP10 TP BANDP1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ binary copy of the unit
XCP11 TP BANDP1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ binary copy of the unit
XMP1 BANDP1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with the unit count
XRP1 BANDP1 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBP1 BANDP1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV
XCN10 TN BANDN1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ binary copy of the unit
XCN11 TN BANDN1 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ binary copy of the unit
XMN1 BANDN1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with the unit count
XRN1 BANDN1 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBN1 BANDN1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV

* Switch band bit 2
XCP20 TP BANDP2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ binary copy of the unit
XCP21 TP BANDP2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ binary copy of the unit
XCP22 TP BANDP2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ binary copy of the unit
XCP23 TP BANDP2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ binary copy of the unit
XMP2 BANDP2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with the unit count
XRP2 BANDP2 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBP2 BANDP2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV
XCN20 TN BANDN2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ binary copy of the unit
XCN21 TN BANDN2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ binary copy of the unit
XCN22 TN BANDN2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ binary copy of the unit
XCN23 TN BANDN2 sky130_fd_pr__cap_mim_m3_1 w=5.6 l=5.6 $ binary copy of the unit
XMN2 BANDN2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with the unit count
XRN2 BANDN2 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBN2 BANDN2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV

* Estimate the tank wiring
* In the extracted lo_core a quad gate net carries 9.2 fF to VSS over 32 um of
* switch gate and its route, about 0.29 fF per um of device. A tank side holds
* 96 um of device (pair drain and gate, buffer input), so 28 fF, and its route
* to the coil pin adds about 12 fF (120 um of metal 4 at 0.1 fF/um).
CwP TP VSS 40f $ tank wire estimate
CwN TN VSS 40f $ tank wire estimate

.ends vco
