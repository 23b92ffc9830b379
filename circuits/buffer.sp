* CML LO buffer
.subckt buffer VDDV VSS INP INN OUTP OUTN NBIAS

* Load the pair with poly resistors
XR1 VDDV OUTN VSS sky130_fd_pr__res_high_po w=2.85 l=3 $ about 430 ohm, output pole above 2.5 GHz into the divider coupling
XR2 VDDV OUTP VSS sky130_fd_pr__res_high_po w=2.85 l=3 $ matched to XR1

* Steer the tail from the tank
XM1 OUTN INP TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ switches fully with the tank swing, light tank load
XM2 OUTP INN TAIL VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 $ matched to XM1

* Mirror the bias diode into the tail
XM3 TAIL NBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=1 m=22 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 22 copies of the 100 uA diode unit, 2.2 mA keeps the 0.95 V swing with the lower loads

.ends buffer
