* Two subcircuits for the netlist reader of the model bench
.subckt vco VDDV VSS TP TN
XM1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15
+ nf=8 $ continued device line
* comment line inside the subcircuit
XC1 TP GP sky130_fd_pr__cap_mim_m3_1 w=20 l=20
CwP TP VSS 15f
.ends vco
.subckt other A B
R1 A B 1k
.ends other
