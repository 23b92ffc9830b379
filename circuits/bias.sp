* Bias and switch-gate replica
.subckt bias VDD VDDB VSS IBIAS EN ENB VCO_EN VCO_ENB DIV_RST NBIAS VVAR1 VVAR2 VB VCK

* Close the diode only while enabled
* The switch sits between the diode's drain and its gate, so it carries no DC
* current and the pin keeps the headroom of a bare diode. In power-down the
* gate is clamped, the diode is off, and the pin has no path to VSS.
XSN IBIAS EN NBIAS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate charge only, sized to settle the mirror gates inside the bias slot
XSP IBIAS ENB NBIAS VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ carries the switch near the rail at 1.62 V

* Mirror diode
XD IBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ unit of every tail, 0.35 V overdrive at 100 uA

* Clamp the mirror gate in power-down
XPB NBIAS ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the tails off while ENB is high

* Turn the mirror into PMOS sources
* The sources are lvt. A standard PMOS diode takes 1.3 V at ss_cold and leaves
* XM1 under 0.1 V above its saturation voltage, against about 0.45 V here.
XM1 PG NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit, 100 uA into the PMOS diode
XP1 PG PG VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS diode, 20 uA a 10 um finger

* Set the varactor channel levels
* The ladder takes a mirror copy of the bench current, so the levels follow
* the poly sheet but not the supply. At 800 uA its 860 ohm charges the 17 pF
* of filter caps inside the divider reset.
XP2 LADDER2 PG VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=40 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ forty fingers, 800 uA
XRA1 LADDER2 LADDER1 VSS sky130_fd_pr__res_high_po w=5.73 l=14.8 $ about 910 ohm, two in parallel set VVAR2 near 0.70 V at tt
XRA2 LADDER2 LADDER1 VSS sky130_fd_pr__res_high_po w=5.73 l=14.8 $ matched to XRA1
XRB1 LADDER1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=13 $ about 810 ohm, two in parallel set VVAR1 near 0.33 V at tt
XRB2 LADDER1 VSS VSS sky130_fd_pr__res_high_po w=5.73 l=13 $ matched to XRB1

* Filter the channel levels
* The filter poles sit near 20 kHz with the decoupling at the varactors, which
* holds the lines' noise at 1 MHz offset well under the tank's. Switches bypass the filter until
* VCO_EN rises and again while DIV_RST is high, so the levels settle during
* the wake and are held when the divider is released.
XRF1 LADDER1 VVAR1 VSS sky130_fd_pr__res_high_po w=0.35 l=800 $ about 800 kohm
XRF2 LADDER2 VVAR2 VSS sky130_fd_pr__res_high_po w=0.35 l=800 $ matched to XRF1
XS1 LADDER1 VCO_ENB VVAR1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 300 ohm at 0.7 V and ss_cold
XS2 LADDER1 DIV_RST VVAR1 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as XS1
XS3 LADDER2 VCO_ENB VVAR2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as XS1
XS4 LADDER2 DIV_RST VVAR2 VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ same as XS1

* Bias the divider clock switches from an lvt replica
XP6 VCK PG VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 60 uA
XCK VCK VCK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the switch overdrive, so VCK tracks the lvt threshold

* Replica of a quad switch at 10 uA
XP3 VB PG VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half a finger, 10 uA
XR VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of a switch, so VB sits near threshold

* Fast-charge VB with a tenfold replica until VCO_EN rises
XP4 VBS PG VDDB VDDB sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 uA, ten times the replica
XP5 VB VCO_EN VBS VDDB sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, drop under 50 mV
XRB VBD VB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as XR, so VB lands on its target
XSB VB VCO_ENB VBD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the tenfold diode after the boost
XCB VB VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF holds VB against the gate resistors

* Hold VB low in power-down
XPV VB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VB is a DC node, so a pull-down is safe here
.ends bias
