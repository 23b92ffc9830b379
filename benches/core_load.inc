* lo_core as the buffer's load

* Bias the clock switches from an lvt replica diode
ivck vdd vck 60u
xvck vck vck 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ replica of one clock switch finger

* Bias the quad gates from a switch replica diode
ivb vdd vb 10u
xvb vb vb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ replica of one quad switch finger

* Release the divider with real edges
vrst rst_source 0 pwl(0 {vdd} {release_time} {vdd} {release_time + 0.1n} 0)
vrstb rstb_source 0 pwl(0 0 {release_time} 0 {release_time + 0.1n} {vdd})
rrst rst_source rst 100
rrstb rstb_source rstb 100

* Load the RF ports with 50 ohm and the IF outputs with 1 kohm
rrfp rfp 0 50
rrfn rfn 0 50
rip ip 0 1k
rin in 0 1k
rqp qp 0 1k
rqn qn 0 1k

* Drive the core's clock inputs from the buffer
* The capacitors are the LO chain's estimate of the route from the buffer to lo_core.
cckp ckp 0 10f
cckn ckn 0 10f
xcore vdd 0 ckp ckn rst rstb vck vb rfp rfn ip in qp qn lo_core
