* Varactor sections for the netlist reader of the model bench
.subckt vco VDDV VSS TP TN VCTRL VVAR
XC1 TP GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XC2 TN GN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XR1 GP VVAR VSS sky130_fd_pr__res_high_po w=1.41 l=10
XR2 GN VVAR VSS sky130_fd_pr__res_high_po w=1.41 l=10
XC5 TP GPL sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XC6 TN GNL sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XR5 GPL VVARL VSS sky130_fd_pr__res_high_po w=1.41 l=10
XR6 VVARL GNL VSS sky130_fd_pr__res_high_po w=1.41 l=10
XRA VVAR VVARL VSS sky130_fd_pr__res_high_po w=0.69 l=40
XRB VVARL VSS VSS sky130_fd_pr__res_high_po w=0.69 l=60
XM4 VCTRL GP VCTRL VSS sky130_fd_pr__nfet_01v8 w=58 l=0.5 nf=6
XM5 VCTRL GN VCTRL VSS sky130_fd_pr__nfet_01v8 w=58 l=0.5 nf=6
XM6 VCTRL GPL VCTRL VSS sky130_fd_pr__nfet_01v8 w=58 l=0.5 nf=6
XM7 VCTRL GNL VCTRL VSS sky130_fd_pr__nfet_01v8 w=58 l=0.5 nf=6
XM1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
.ends vco
.subckt lone VSS TP TN VCTRL VVAR
XC1 TP GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XR1 GP VVAR VSS sky130_fd_pr__res_high_po w=1.41 l=10
XM4 VCTRL GP VCTRL VSS sky130_fd_pr__nfet_01v8 w=58 l=0.5 nf=6
.ends lone
.subckt loose VSS TP TN VCTRL VVAR
XC1 TP GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XM4 VCTRL GP VCTRL VSS sky130_fd_pr__nfet_01v8 w=58 l=0.5 nf=6
.ends loose
