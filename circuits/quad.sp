* Passive switch quad

.subckt quad VSS RFP RFN OUTP OUTN GP GN VB

* Bias the gates near threshold
XBP VB GP VSS sky130_fd_pr__res_high_po w=0.69 l=10 $ about 5 kohm, 2.5 ns with the coupling capacitor, far above the LO reactance
XBN VB GN VSS sky130_fd_pr__res_high_po w=0.69 l=10 $ matched bias

* Switch the RF into the IF pair
XM1 RFP GP OUTP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ under 100 ohm at ss_cold with 0.7 V overdrive
XM2 RFN GP OUTN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched switch
XM3 RFP GN OUTN VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched switch
XM4 RFN GN OUTP VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matched switch

* Hold the IF
XHP OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 1 pF, LO ripple filter well above the 10 MHz IF
XHN OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ matched hold
.ends quad
