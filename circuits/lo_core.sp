* LO core: divider, drivers and quads
.include divider.sp
.include lo_driver.sp
.include quad.sp

.subckt lo_core VDDD VSS CKP CKN RST RSTB VCK VB RFP RFN IP IN QP QN

* Divide the buffered VCO by two
XD VDDD VSS CKP CKN DI DIB DQ DQB RST VCK divider
Cw1 DI VSS 10f $ wire-load estimate, divider to driver
Cw2 DIB VSS 10f $ wire-load estimate
Cw3 DQ VSS 10f $ wire-load estimate
Cw4 DQB VSS 10f $ wire-load estimate

* Drive the four phases, each from the opposite divider output because the chain inverts
* In reset LI and LQ are forced high and LIB and LQB low.
XLI VDDD VSS DIB LI GI TI TIB RST VDDD VDDD RST lo_driver
XLIB VDDD VSS DI LIB GIB TIB TI VSS RSTB RSTB VSS lo_driver
XLQ VDDD VSS DQB LQ GQ TQ TQB RST VDDD VDDD RST lo_driver
XLQB VDDD VSS DQ LQB GQB TQB TQ VSS RSTB RSTB VSS lo_driver

* Mix in the two quads
XQI VSS RFP RFN IP IN GI GIB VB quad
XQQ VSS RFP RFN QP QN GQ GQB VB quad
Cw5 RFP VSS 20f $ wire-load estimate, RF to both quads
Cw6 RFN VSS 20f $ wire-load estimate
.ends lo_core
