* LO driver, CML to rail-to-rail

* Self-biased input inverter, feedback resistor from RB to X
.subckt lo_selfbias VDDD VSS IN X Y RB
XC IN X sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF, ten times the inverter input
XF RB X VSS sky130_fd_pr__res_high_po w=0.35 l=20 $ about 18 kohm, the input settles in a few ns after the reset offset
XP Y X VDDD VDDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the inverter in strong inversion at ss_cold, so its output pole stays high
XN Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half the PMOS, trip point near mid-rail
.ends lo_selfbias

* Inverter stage of the chain
.subckt lo_inverter VDDD VSS A Y wn=1
XP Y A VDDD VDDD sky130_fd_pr__pfet_01v8 w={2*wn} l=0.15 ad={0.58*wn} as={0.58*wn} pd={4*wn+0.58} ps={4*wn+0.58} $ twice the NMOS keeps the edges equal
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58} $ size set by the caller
.ends lo_inverter

* Inverter stage with a reset level
* Every driver carries all six devices, so the four phases load and drive
* alike. PD and PEB high force Y low, and PUB and NE low force Y high. The
* series device opens in reset to keep the pull from fighting the stage.
.subckt lo_gate VDDD VSS A Y PEB NE PUB PD
XPS P1 PEB VDDD VDDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 ad=5.22 as=5.22 pd=36.58 ps=36.58 $ series PMOS, three times XP so the stack keeps three quarters of its drive
XP Y A P1 VDDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ same input load on Y1 as an inverter with wn=3
XN Y A N1 VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ half the PMOS, equal edges
XNS N1 NE VSS VSS sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ series NMOS, three times XN
XPU Y PUB VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ reset pull-up, only holds a node that nothing else drives
XPD Y PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ reset pull-down, as XPU
.ends lo_gate

* One LO phase, inverting, with a weak tie to its complement
* Force the second stage in reset to hold the pair's mean at the quad gates
* near VDD/2. A common-mode step at divider release would otherwise pull VB.
.subckt lo_driver VDDD VSS IN OUT G TIE TIEB PEB NE PUB PD
XS VDDD VSS IN X Y1 Y1 lo_selfbias
XI2 VDDD VSS Y1 TIE PEB NE PUB PD lo_gate $ fanout of about two, forced in reset
XI3 VDDD VSS TIE OUT lo_inverter wn=6 $ drives 0.1 pF at the quad coupling with 30 ps edges

* Tie to the complementary phase
XWP TIEB TIE VDDD VDDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ a seventh of XI2, pulls the pair to complementary edges without fighting them
XWN TIEB TIE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, as XWP

* Couple to the quad gates
XC OUT G sky130_fd_pr__cap_mim_m3_1 w=16 l=16 $ 0.5 pF, 87% of the swing reaches two 35 fF switch gates
Cw1 OUT VSS 15f $ wire-load estimate, driver to quad
.ends lo_driver
