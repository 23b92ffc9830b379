* Power-gate header
.subckt header VDD VRAIL ENB VSS units=1

* Gate the rail
XP VRAIL ENB VDD VDD sky130_fd_pr__pfet_01v8_hvt w=5 l=0.15 m={40*units} ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 200 um a unit, 30 mV at 2 mA a unit at ss_cold

* Decouple the rail
XD VRAIL VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=2 m={20*units} ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 3.4 pF a unit, short channel keeps its resistance low at 5 GHz
.ends header
