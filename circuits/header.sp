* Power-gate header
.subckt header VDD VRAIL ENB VSS units=1

* Gate the rail
XP VRAIL ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 m={40*units} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 200 um a unit, 30 mV at 2 mA a unit at ss_cold

* Hold the rail at VSS in power-down
* Without it the rail floats where the header's leakage meets the load's,
* several hundred mV at tt, and the wake depends on how long PD was high.
XPD VRAIL ENB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 m={units} ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one per unit, empties 3.4 pF in tens of ns, off-state leak far below the header's

* Decouple the rail
XD VSS VRAIL VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m={20*units} ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3.4 pF a unit, short channel keeps its resistance low at 5 GHz
.ends header
