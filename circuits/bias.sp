* Bias and switch-gate replica
.subckt bias VDD VDDB VSS IBIAS EN ENB VCO_EN VCO_ENB NBIAS VVAR VB VCK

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
XM1 PG NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ one unit, 100 uA into the PMOS diode
XP1 PG PG VDDB VDDB sky130_fd_pr__pfet_01v8 w=10 l=1 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ PMOS diode, 20 uA a 10 um finger

* Set the varactor bias a varactor threshold above a fixed level
* The C-V step of an inversion-mode varactor sits where VVAR less VCTRL is its
* threshold. VVAR is a replica's gate-source voltage above VMID, so the step
* stays near VMID at every corner instead of following the threshold. At
* ss_cold, where high poly asks for 1.67 V, VVAR meets the PMOS source's
* headroom near 1.46 V, so the step sits about 0.2 V lower there. The
* varactor coupling pushes charge into VVAR when the VCO rail rises, so VVAR
* is held at low impedance and decoupled.
XP2 VVAR PG VDDB VDDB sky130_fd_pr__pfet_01v8 w=10 l=1 m=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ ten fingers, 200 uA
XRV VVAR VVAR VMID VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16 $ varactor's length and type, so its threshold tracks the varactor's
XRM VMID VSS VSS sky130_fd_pr__res_high_po w=0.69 l=8.4 $ about 4.1 kohm, VMID near 0.75 V at tt puts the tuning slope mid-range
XCV VVAR VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=6 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 5 pF takes the power-up kick

* Bias the divider clock switches from an lvt replica
XP6 VCK PG VDDB VDDB sky130_fd_pr__pfet_01v8 w=30 l=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ 60 uA
XCK VCK VCK VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ sets the switch overdrive, so VCK tracks the lvt threshold

* Replica of a quad switch at 10 uA
XP3 VB PG VDDB VDDB sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half a finger, 10 uA
XR VB VB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ quarter of a switch, so VB sits near threshold

* Fast-charge VB with a tenfold replica until VCO_EN rises
XP4 VBS PG VDDB VDDB sky130_fd_pr__pfet_01v8 w=10 l=1 m=5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 100 uA, ten times the replica
XP5 VB VCO_EN VBS VDDB sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, drop under 50 mV
XRB VBD VB VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 m=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as XR, so VB lands on its target
XSB VB VCO_ENB VBD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the tenfold diode after the boost
XCB VB VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 0.45 pF holds VB against the gate resistors

* Hold VB low in power-down
XPV VB ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VB is a DC node, so a pull-down is safe here
.ends bias
