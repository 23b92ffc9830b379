* Varactor sections for the netlist reader of the model bench
.subckt vco VDDV VSS TP TN VCTRL VVAR1 VVAR2
XCLP TP GLP sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCLN TN GLN sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XRLP GLP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10
XRLN VCTRL GLN VSS sky130_fd_pr__res_high_po w=1.41 l=10
XMLP VSS GLP VSS VSS sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=5
XMLN VSS GLN VSS VSS sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=5
XCMP TP GMP sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XCMN TN GMN sky130_fd_pr__cap_mim_m3_1 w=12 l=12
XRMP GMP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10
XRMN GMN VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10
XMMN VVAR1 GMN VVAR1 VSS sky130_fd_pr__nfet_01v8 w=49 l=0.5 nf=5
XMMP VVAR1 GMP VVAR1 VSS sky130_fd_pr__nfet_01v8 w=49 l=0.5 nf=5
XCHP TP GHP sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XCHN TN GHN sky130_fd_pr__cap_mim_m3_1 w=13 l=13
XRHP GHP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10
XRHN GHN VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10
XMHP VHIGH GHP VHIGH VSS sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=5
XMHN VHIGH GHN VHIGH VSS sky130_fd_pr__nfet_01v8 w=54 l=0.5 nf=5
XRV VVAR2 VHIGH VSS sky130_fd_pr__res_high_po w=0.35 l=20
XCV1 VVAR1 VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=16
XCV2 VSS VVAR2 VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 m=8
XM1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8
.ends vco
.subckt lone VSS TP TN VCTRL VVAR1
XC1 TP GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XR1 GP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10
XM4 VVAR1 GP VVAR1 VSS sky130_fd_pr__nfet_01v8 w=58 l=0.5 nf=6
.ends lone
.subckt loose VSS TP TN VCTRL VVAR1
XC1 TP GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XM4 VVAR1 GP VVAR1 VSS sky130_fd_pr__nfet_01v8 w=58 l=0.5 nf=6
.ends loose
.subckt uncoupled VSS TP TN VCTRL VVAR1
XR1 GP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10
XM4 VVAR1 GP VVAR1 VSS sky130_fd_pr__nfet_01v8 w=58 l=0.5 nf=6
.ends uncoupled
.subckt both VSS TP TN VCTRL VVAR1
XC1 TP GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XC2 TN GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XR1 GP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10
XM4 VVAR1 GP VVAR1 VSS sky130_fd_pr__nfet_01v8 w=58 l=0.5 nf=6
.ends both
.subckt old VSS TP TN VCTRL VVAR
XC1 TP GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XR1 GP VVAR VSS sky130_fd_pr__res_high_po w=1.41 l=10
XM4 VCTRL GP VCTRL VSS sky130_fd_pr__nfet_01v8 w=58 l=0.5 nf=6
.ends old
.subckt twice VSS TP TN VCTRL VVAR1
XC1 TP GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XR1 GP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10
XR2 GP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10
XM4 VVAR1 GP VVAR1 VSS sky130_fd_pr__nfet_01v8 w=58 l=0.5 nf=6
.ends twice
.subckt crowded VSS TP TN VCTRL VVAR1
XC1 TP GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XR1 GP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10
XM4 VVAR1 GP VVAR1 VSS sky130_fd_pr__nfet_01v8 w=58 l=0.5 nf=6
XC2 TP GQ sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XR2 GQ VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10
XM5 VVAR1 GQ VVAR1 VSS sky130_fd_pr__nfet_01v8 w=58 l=0.5 nf=6
.ends crowded
.subckt fingers VSS TP TN VCTRL VVAR1
XC1 TP GP sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XR1 GP VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10
X0 VVAR1 GP VVAR1 VSS sky130_fd_pr__nfet_01v8 w=11.6 l=0.5
X1 VVAR1 GP VVAR1 VSS sky130_fd_pr__nfet_01v8 w=11.6 l=0.5
XC2 TN GN sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XR2 GN VCTRL VSS sky130_fd_pr__res_high_po w=1.41 l=10
X2 VVAR1 GN VVAR1 VSS sky130_fd_pr__nfet_01v8 w=11.6 l=0.5
X3 VVAR1 GN VVAR1 VSS sky130_fd_pr__nfet_01v8 w=11.6 l=0.5
C0 GP TP 1.7e-14
.ends fingers
