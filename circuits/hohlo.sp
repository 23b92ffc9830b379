* HOHLO top level
.include lo_chain.sp
.include vco.sp
.include coil.sp

.subckt hohlo VDD VSS PD CLK32 IBIAS VCTRL BAND0 BAND1 BAND2 RFP RFN IP IN QP QN LO_READY

* Sequence the wake-up
XS VDD VSS PD CLK32 BIAS_EN VCO_EN DIV_RST READY hohlo_seq
XR READY VSS VSS VDD VDD LO_READY sky130_fd_sc_hd__buf_2

* Oscillate at twice the LO
XV VDDV VSS TP TN NBIAS VCTRL VVAR1 VVAR2 BAND0 BAND1 BAND2 vco
XL TP TN VDDV coil

* Everything after the tank
XC VDD VSS BIAS_EN VCO_EN DIV_RST IBIAS TP TN VDDV NBIAS VVAR1 VVAR2 RFP RFN IP IN QP QN lo_chain
.ends hohlo
