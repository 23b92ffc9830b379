* LO chain without the tank
.include bias.sp
.include header.sp
.include buffer.sp
.include lo_core.sp

.subckt lo_chain VDD VSS BIAS_EN VCO_EN DIV_RST IBIAS TP TN VDDV NBIAS VVAR1 VVAR2 RFP RFN IP IN QP QN

* Buffer the enables on VDD
XE1 BIAS_EN VSS VSS VDD VDD BIAS_ENB sky130_fd_sc_hd__inv_2
XE2 BIAS_ENB VSS VSS VDD VDD BIAS_ENI sky130_fd_sc_hd__inv_2
XE3 VCO_EN VSS VSS VDD VDD VCO_ENB sky130_fd_sc_hd__inv_8
XE4 VCO_ENB VSS VSS VDD VDD VCO_ENI sky130_fd_sc_hd__inv_2

* Drive the divider reset from the divider rail
* The reset devices couple the running clock and the rail's own rise into
* RSTI, which rode 90 mV above VDD when driven from it. Driven from VDDD it
* sits a header drop below VDD, and the capacitor holds the ripple and the
* driver's release kick inside that drop.
XE5 DIV_RST VSS VSS VDDD VDDD RSTI sky130_fd_sc_hd__buf_4 $ stiff against the clock ripple that couples into RSTI through the reset devices
XE6 DIV_RST VSS VSS VDDD VDDD RSTB sky130_fd_sc_hd__inv_2 $ reset level for the complementary drivers
XCR RSTI VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ about 0.1 pF, a few times the reset gates, edges stay near 0.5 ns

* Gate the bias, VCO and divider domains
XHB VDD VDDB BIAS_ENB VSS header units=1
XHV VDD VDDV VCO_ENB VSS header units=8
XHD VDD VDDD VCO_ENB VSS header units=4

* Bias the tails, varactor, clock switches and quad gates
XB VDD VDDB VSS IBIAS BIAS_ENI BIAS_ENB VCO_ENI VCO_ENB DIV_RST NBIAS VVAR1 VVAR2 VB VCK bias

* Buffer the tank and make the LO
XBF VDDV VSS TP TN CKP CKN NBIAS buffer
XC VDDD VSS CKP CKN RSTI RSTB VCK VB RFP RFN IP IN QP QN lo_core

* Estimate the routes between the drawn blocks
* The top level is not drawn yet. The tank pins reach the buffer's inputs
* over about 50 um of fourth metal, and the buffer's outputs reach the core's
* clock pins over about 100 um, near 0.1 fF per um.
CRTP TP VSS 5f
CRTN TN VSS 5f
CRCKP CKP VSS 10f
CRCKN CKN VSS 10f
.ends lo_chain
