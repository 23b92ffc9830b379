HOHLO LO leakage bench
.include ../circuits/lo_chain.sp
.include fixtures.inc
.include lo_drive.inc

* Start with the bias and the VCO rail on
* The leakage is read over the 40 LO periods that end at 32 ns. It still
* falls by about 0.15 dB in windows up to 70 ns.
.param settled_start = 1

* Terminate the RF port in 50 ohm with no signal
vrfp rfp_emf 0 0
vrfn rfn_emf 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xrfp.mid) v(xrfn.mid)
* Steps of at most 8 ps, 25 to the clock period, gave the leakage of 4 ps steps
* within 0.02 dB at ss_cold, in half the time
tran 2p 32.0037n 0 8p
let rfp = v(xrfp.mid)
let rfn = v(xrfn.mid)
wrdata leak.dat rfp rfn
.endc
.end
