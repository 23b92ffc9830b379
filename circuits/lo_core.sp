* LO core: divider, drivers and quads
.include divider.sp
.include lo_driver.sp
.include quad.sp

.subckt lo_core VDDD VSS CKP CKN RST RSTB VCK VB RFP RFN IP IN QP QN

* Divide the buffered VCO by two
XD VDDD VSS CKP CKN DI DIB DQ DQB RST VCK divider

* Drive the four phases, each from the opposite divider output because the chain inverts
XLI VDDD VSS DIB LI GI TI TIB RST RSTB lo_driver
XLIB VDDD VSS DI LIB GIB TIB TI RST RSTB lo_driver
XLQ VDDD VSS DQB LQ GQ TQ TQB RST RSTB lo_driver
XLQB VDDD VSS DQ LQB GQB TQB TQ RST RSTB lo_driver

* Mix in the two quads
XQI VSS RFP RFN IP IN GI GIB VB quad
XQQ VSS RFP RFN QP QN GQ GQB VB quad
.ends lo_core
