* LC oscillator core
.subckt vco VDDV VSS TP TN NBIAS VCTRL VVAR1 VVAR2 B0 B1 B2

* Cross-couple the pair on the tank
XM1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ start-up loop gain above two at ss_cold
XM2 TN TP TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9 $ matched to XM1

* Mirror the bias diode into the tail
XM3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=25 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 25 copies of the 100 uA diode unit, 2.5 mA keeps 0.6 V of swing in the top codes at ss_cold

* Tune with inversion-mode varactors in three staggered sections
* VCTRL biases every varactor gate through its resistor, and each section's
* channel sits at its own fixed level, so each C-V step lies a threshold above
* that level and none rides on the supply. The steps near 0.55, 0.95 and
* 1.35 V at tt, smeared by the gate swing, spread one slope over the
* control window. The LO falls as VCTRL rises.
* Keep the gate resistors near 2.6 kohm. VDDV rising kicks the gates up through
* the coupling MIM, and these resistors set how fast they return to VCTRL.

* Low section, channel on VSS
XCLP TP GLP sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 $ about 1.5 times the section maximum, so the gate sees most of the swing
XCLN TN GLN sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 $ matched to XCLP
XRLP GLP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ about 2.6 kohm
XRLN GLN VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ matched to XRLP
XMLP VSS GLP VSS VSS sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=5 ad=7.83 as=7.83 pd=55.6 ps=55.6 $ wider than the middle section, its step has no room below it
XMLN VSS GLN VSS VSS sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=5 ad=7.83 as=7.83 pd=55.6 ps=55.6 $ matched to XMLP

* Middle section, channel on VVAR1
XCMP TP GMP sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 $ same coupling ratio as the low section
XCMN TN GMN sky130_fd_pr__cap_mim_m3_1 w=12.6 l=12.6 $ matched to XCMP
XRMP GMP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ same settling as XRLP
XRMN GMN VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ matched to XRMP
XMMP VVAR1 GMP VVAR1 VSS sky130_fd_pr__nfet_01v8 w=49 l=0.5 nf=5 ad=7.11 as=7.11 pd=50.5 ps=50.5 $ about 200 MHz/V at the LO across the window with the other two
XMMN VVAR1 GMN VVAR1 VSS sky130_fd_pr__nfet_01v8 w=49 l=0.5 nf=5 ad=7.11 as=7.11 pd=50.5 ps=50.5 $ matched to XMMP

* High section, channel on VVAR2
XCHP TP GHP sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 $ same coupling ratio as the low section
XCHN TN GHN sky130_fd_pr__cap_mim_m3_1 w=13.3 l=13.3 $ matched to XCHP
XRHP GHP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ same settling as XRLP
XRHN GHN VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10 $ matched to XRHP
XMHP VVAR2 GHP VVAR2 VSS sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=5 ad=7.83 as=7.83 pd=55.6 ps=55.6 $ wider than the middle section, holds the slope at the top of the window
XMHN VVAR2 GHN VVAR2 VSS sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=5 ad=7.83 as=7.83 pd=55.6 ps=55.6 $ matched to XMHP

* Decouple the channel levels at the varactors
* Each section draws its channel charge at twice the VCO frequency, several mA
* peak. The MIMs take it, because the long MOS caps are resistive there. With
* MOS caps alone VVAR1 rippled 34 mV peak to peak and fell 15 mV when the
* filter bypass opened. The MOS caps are the filter's bulk capacitance.
XCR1 VVAR1 VSS sky130_fd_pr__cap_mim_m3_1 w=38 l=38 $ about 3 pF, ripple near 4 mV peak to peak
XCR2 VVAR2 VSS sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ about 1.5 pF, the high section's gates swing less against its channel
XCV1 VSS VVAR1 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=6 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 7 pF at 0.33 V and ss_cold, in depletion
XCV2 VSS VVAR2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=20 m=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ about 5.7 pF at 0.72 V and ss_cold

* Add the fixed tank capacitance
XC3 TP TN sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 $ centres the bank between code 1.4 at the high-RC crossings and 5.5 at ss_cold_lowrc with the tank drawn
XC4 TN TP sky130_fd_pr__cap_mim_m3_1 w=5.25 l=5.25 $ reversed copy of XC3 for symmetric plate parasitics

* Lower the frequency with each high band bit
* Each band node sits at 0.6 VDDV on its own poly divider, so an open switch stays
* reverse biased and its drain peaks near 1.6 V at ff_hot. The divider follows
* VDDV, so the nodes rise with the rail that kicks them through the MIM.

* Switch band bit 0
XCP00 TP BANDP0 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ unit step near 45 MHz at tt, so each code overlaps its neighbours by 100 MHz with the drawn bank's unequal steps
XMP0 BANDP0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit Q near 15 at ss_cold
XRP0 BANDP0 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBP0 BANDP0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV
XCN00 TN BANDN0 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ unit step near 45 MHz at tt, so each code overlaps its neighbours by 100 MHz with the drawn bank's unequal steps
XMN0 BANDN0 B0 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=4 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ unit Q near 15 at ss_cold
XRN0 BANDN0 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBN0 BANDN0 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV

* Switch band bit 1
XCP10 TP BANDP1 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ binary copy of the unit
XCP11 TP BANDP1 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ binary copy of the unit
XMP1 BANDP1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with the unit count
XRP1 BANDP1 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBP1 BANDP1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV
XCN10 TN BANDN1 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ binary copy of the unit
XCN11 TN BANDN1 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ binary copy of the unit
XMN1 BANDN1 B1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with the unit count
XRN1 BANDN1 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBN1 BANDN1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV

* Switch band bit 2
XCP20 TP BANDP2 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ binary copy of the unit
XCP21 TP BANDP2 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ binary copy of the unit
XCP22 TP BANDP2 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ binary copy of the unit
XCP23 TP BANDP2 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ binary copy of the unit
XMP2 BANDP2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with the unit count
XRP2 BANDP2 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBP2 BANDP2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV
XCN20 TN BANDN2 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ binary copy of the unit
XCN21 TN BANDN2 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ binary copy of the unit
XCN22 TN BANDN2 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ binary copy of the unit
XCN23 TN BANDN2 sky130_fd_pr__cap_mim_m3_1 w=5.0 l=5.0 $ binary copy of the unit
XMN2 BANDN2 B2 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 m=16 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ scaled with the unit count
XRN2 BANDN2 VDDV VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ about 200 kohm to VDDV, 10 uA when the switch is on
XBN2 BANDN2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300 $ about 300 kohm, sets the open node at 0.6 VDDV

.ends vco
