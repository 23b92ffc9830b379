HOHLO quadrature bench
.include ../circuits/lo_chain.sp
.include fixtures.inc
.include lo_drive.inc

* Start a mismatch sample settled
* Its row reads only the quadrature, so it skips the enable sequence that the
* nominal runs keep for the gate and RSTI peaks.
.param settled_start = {MC_MM_SWITCH}
.csparam settled_start = {settled_start}

* Keep the RF port silent
vrfp rfp_emf 0 0
vrfn rfn_emf 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xc.gi) v(xdut.xc.gib) v(xdut.xc.gq) v(xdut.xc.gqb) v(xdut.vb) v(xdut.rsti)
* Steps of at most 8 ps, 25 to the clock period, gave the phase of 4 ps steps
* within 0.001 deg and the duty cycles within 0.2% at ss_cold, in half the time.
* The stop time is kept off a multiple of the step, because two mismatch
* samples that stopped at 78 ns ended there with a too-small timestep.
* A settled start stops at 38 ns, because VB settles with a time constant near
* 17 ns after the release, and a stop at 30 ns left up to 0.025 deg of phase.
if settled_start
  tran 2p 38.0037n 0 8p
else
  tran 2p 78.0037n 0 8p
end
let gi = v(xdut.xc.gi)
let gib = v(xdut.xc.gib)
let gq = v(xdut.xc.gq)
let gqb = v(xdut.xc.gqb)
let vb = v(xdut.vb)
let rsti = v(xdut.rsti)
wrdata quad.dat gi gib gq gqb vb rsti
.endc
.end
