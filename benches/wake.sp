HOHLO wake-up bench
.include ../circuits/hohlo.sp
.include seq_cosim.inc
.include fixtures.inc

* Supplies and bias current
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
xibias bench ibias bench_ibias

* Run CLK32 and release PD 100 ps after a rising edge, the worst phase
* The operating point is taken in power-down and holds still, so PD falls after
* the second edge, one CLK32 period into the run.
vclk clk_source 0 pulse(0 {vdd} 0.0497n 100p 100p 15.525n 31.25n)
rclk clk_source clk32 100
vpd pd_source 0 pwl(0 {vdd} 31.3997n {vdd} 31.4997n 0)
rpd pd_source pd 100

* Static tuning inputs
* The wake script sets the band code and VCTRL from its tank runs at this corner.
.param band_code=4
vctrl vctrl_source 0 0.85
rctrl vctrl_source vctrl 1k
vband0 band0_source 0 {vdd * (band_code - 2 * floor(band_code / 2))}
rband0 band0_source band0 1k
vband1 band1_source 0 {vdd * (floor(band_code / 2) - 2 * floor(band_code / 4))}
rband1 band1_source band1 1k
vband2 band2_source 0 {vdd * floor(band_code / 4)}
rband2 band2_source band2 1k

* RF port silent, IF loads
vrfp rfp_emf 0 0
vrfn rfn_emf 0 0
xrfp rfp_emf rfp bench_rf_port
xrfn rfn_emf rfn bench_rf_port
xip ip bench_if_load
xin in bench_if_load
xqp qp bench_if_load
xqn qn bench_if_load

xdut vdd 0 pd clk32 ibias vctrl band0 band1 band2 rfp rfn ip in qp qn lo_ready hohlo

* Load LO_READY with the receiver's input and its route
* A bare buf_2 output kicks 0.3 V below VSS as its input stage switches.
xready_load lo_ready 0 0 vdd vdd ready_receiver sky130_fd_sc_hd__inv_2
cready lo_ready 0 20f

* Kick the tank with its thermal noise from 1 ns before VCO_EN
* The density is an estimate from a .noise run of the tank, 1.3 uA sigma over
* 10 ps steps, here 0.64 uA over 50 ps steps with the same density at 4.88 GHz.
* A voltage source carries it, because a delayed trrandom current source never
* starts in ngspice. The steps stay at least 1 ps from the CLK32 corners and
* the step source's, because a random step that lands on another breakpoint
* stops the transient or freezes the kick.
vkick kick 0 dc 0 trrandom(2 49.865p 124.1598n 0.6396 0)
gkick xdut.tp xdut.tn kick 0 1u

* Hold fine steps from the CLK32 edge that raises LO_READY
* ngspice has no maximum step for part of a run, and at the 4 to 5 ps steps of
* its error control the trapezoidal rule reads the LO 0.13% low. This source
* drives nothing and sets a breakpoint every 9.973 ps, half a step off the kick's.
vstep step 0 dc 0 trrandom(2 9.973p 218.4993935n 0 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(pd) v(lo_ready) v(xdut.div_rst) v(xdut.xc.xc.li) v(xdut.xc.xc.lib) v(xdut.xc.xc.lq) v(xdut.xc.xc.lqb) v(xdut.xc.xc.gi) v(xdut.xc.xc.gib) v(xdut.xc.xc.gq) v(xdut.xc.xc.gqb) v(xdut.tp) v(xdut.tn) i(vdd) v(xdut.xc.vb) v(xdut.vddv) v(xdut.xc.vddd) v(xdut.xc.vddb) v(ibias) v(xdut.xc.rsti) i(l.xdut.xl.l1) i(l.xdut.xl.l2)
save v(xdut.vvar1) v(xdut.vvar2) v(xdut.xc.xb.ladder1) v(xdut.xc.xb.ladder2)
* Let the step grow to 100 ps in power-down and while the bias settles
* The run ends 46 ns after LO_READY, because VB is still settling there with a
* time constant of about 20 ns and the VB row takes its final value from the
* last LO cycles.
tran 2p 266.2537n 0 100p
let pd = v(pd)
let ready = v(lo_ready)
let rst = v(xdut.div_rst)
let li = v(xdut.xc.xc.li)
let lib = v(xdut.xc.xc.lib)
let lq = v(xdut.xc.xc.lq)
let lqb = v(xdut.xc.xc.lqb)
let gi = v(xdut.xc.xc.gi)
let gib = v(xdut.xc.xc.gib)
let gq = v(xdut.xc.xc.gq)
let gqb = v(xdut.xc.xc.gqb)
let tp = v(xdut.tp)
let tn = v(xdut.tn)
let idd = -i(vdd)
let vb = v(xdut.xc.vb)
let vddv = v(xdut.vddv)
let vddd = v(xdut.xc.vddd)
let vddb = v(xdut.xc.vddb)
let ibias = v(ibias)
let rsti = v(xdut.xc.rsti)
* Read the tail current where it enters the coil's centre tap, because the
* extracted VCO numbers its devices afresh
let itail = i(l.xdut.xl.l2) - i(l.xdut.xl.l1)
let vvar1 = v(xdut.vvar1)
let vvar2 = v(xdut.vvar2)
let ladder1 = v(xdut.xc.xb.ladder1)
let ladder2 = v(xdut.xc.xb.ladder2)
wrdata wake.dat pd ready rst li lib lq lqb gi gib gq gqb tp tn idd vb vddv vddd vddb itail ibias rsti vvar1 vvar2 ladder1 ladder2
.endc
.end
