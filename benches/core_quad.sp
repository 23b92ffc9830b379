HOHLO lo_core quadrature bench
* The buffer is replaced by its output impedance, so the row judges lo_core alone.

* Supply
vdd vddd 0 {vdd}

* Clock from the buffer, 4.88 GHz through its 650 ohm loads
* The common mode follows VDD down by the load drop, about 1.3 V at tt.
* Each side's 0.3 V gives about 0.18 V at CKP at tt, two thirds of what the
* buffer gives with the LO bench drive, so the core is judged with a softer clock.
.param ck_drive_diff=0.6
vckp ckp_source 0 sin({vdd - 0.5} {ck_drive_diff / 2} 4.88e9)
vckn ckn_source 0 sin({vdd - 0.5} {-ck_drive_diff / 2} 4.88e9)
rckp ckp_source ckp 650
rckn ckn_source ckn 650
.meas tran ck_drive_diff_v param='ck_drive_diff'

* Clock switch bias from an lvt replica diode
ivck vddd vck 60u
xvck vck vck 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Quad gate bias from a switch replica diode
ivb vddd vb 10u
xvb vb vb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Release the divider at 15 ns with real edges
vrst rst_source 0 pwl(0 {vdd} 15n {vdd} 15.1n 0)
vrstb rstb_source 0 pwl(0 0 15n 0 15.1n {vdd})
rrst rst_source rst 100
rrstb rstb_source rstb 100

* RF ports into 50 ohm, IF outputs into 1 kohm
rrfp rfp 0 50
rrfn rfn 0 50
rip ip 0 1k
rin in 0 1k
rqp qp 0 1k
rqn qn 0 1k

xdut vddd 0 ckp ckn rst rstb vck vb rfp rfn ip in qp qn lo_core

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.gi) v(xdut.gib) v(xdut.gq) v(xdut.gqb) v(vb) v(rst)
* Steps of at most 8 ps, 25 to the clock period, as in the quadrature bench
tran 2p 45.0037n 0 8p
let gi = v(xdut.gi)
let gib = v(xdut.gib)
let gq = v(xdut.gq)
let gqb = v(xdut.gqb)
let vb = v(vb)
let rsti = v(rst)
wrdata quad.dat gi gib gq gqb vb rsti
.endc
.end
