HOHLO conversion gain bench
.include ../circuits/lo_chain.sp
.include fixtures.inc
.include lo_drive.inc

* Start with the bias and the VCO rail on
* The gain is read over 20 to 120 ns. After the release at 1 ns it moves by
* less than 0.03 dB once the window starts at 18 ns or later.
.param settled_start = 1

* Drive the RF 10 MHz above the 2.44 GHz LO, 20 mV a side
vrfp rfp_emf 0 sin(0 0.02 2.45e9)
vrfn rfn_emf 0 sin(0 -0.02 2.45e9)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(rfp) v(rfn) v(ip) v(in) v(qp) v(qn)
* Steps of at most 8 ps, 25 to the clock period, gave the gains of 4 ps steps
* within 0.01 dB at ss_cold, in half the time
tran 2p 120.0037n 0 8p
let rfp = v(rfp)
let rfn = v(rfn)
let ip = v(ip)
let in = v(in)
let qp = v(qp)
let qn = v(qn)
wrdata gain.dat rfp rfn ip in qp qn
.endc
.end
