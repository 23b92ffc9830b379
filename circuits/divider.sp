* Divide-by-two from CML latches

* Tailless CML latch, transparent while CKP is high
.subckt latch VDDD VSS DP DN CKP CKN QP QN RST
XRP VDDD QP VSS sky130_fd_pr__res_high_po w=1.41 l=2 $ about 620 ohm, 0.5 V of swing at low R and 85 C
XRN VDDD QN VSS sky130_fd_pr__res_high_po w=1.41 l=2 $ matched load
XTP QN DP ST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ sense pair, short so the latch divides 5.9 GHz at ff_hot_low
XTN QP DN ST VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched sense
XHP QN QP SH VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ hold pair, same size as the sense pair
XHN QP QN SH VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched hold
XCT ST CKP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ clock switch, ten times the VCK replica, long for duty-cycle matching
XCH SH CKN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched clock switch
XR QP RST QN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ equalizes the outputs in reset
.ends latch

* Master and slave in a loop, Q lags I by a quarter LO period
.subckt divider VDDD VSS CKP CKN IP IN QP QN RST VCK

* Couple the clock and bias it at the replica level
XCP CKP CKPI sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF, 83% of the buffer swing reaches 80 fF of switch gates
XCN CKN CKNI sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matched coupling
XBP VCK CKPI VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ about 10 kohm, 5 ns to settle after VCO_EN
XBN VCK CKNI VSS sky130_fd_pr__res_high_po w=0.69 l=20 $ matched bias

* Master and slave
XM VDDD VSS QN QP CKPI CKNI IP IN RST latch
XS VDDD VSS IP IN CKNI CKPI QP QN RST latch
.ends divider
