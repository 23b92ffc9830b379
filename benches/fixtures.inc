* Bench fixtures

* Supply the bias current through a PMOS mirror with real compliance
.subckt bench_ibias VSUP OUT
IREF REF 0 100u
XP1 REF REF VSUP VSUP sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XP2 OUT REF VSUP VSUP sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends bench_ibias

* Feed one RF side from 50 ohm through a bond-wire coil
.subckt bench_rf_port EMF PIN
R1 EMF MID 50
L1 MID PIN 1n
R2 PIN 0 100meg
.ends bench_rf_port

* Load one IF output
.subckt bench_if_load PIN
R1 PIN 0 1k
.ends bench_if_load
