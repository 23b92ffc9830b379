* LO chain driven as the tank drives it

* Supplies and bias current
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
xibias bench ibias bench_ibias

* Enables with real edges, in the sequencer's order
* A deck that sets settled_start to 1 starts from the operating point with the
* bias and the VCO rail on and the divider in reset, and releases the divider
* at 1 ns, so it needs only the settling after the release. Both starts share
* one form of source, because an .if makes ngspice evaluate every model card
* of the kit, and some unused ones name parameters that the kit leaves out.
.param start_level = {settled_start * vdd}
.param vco_time = {settled_start ? 0.5n : 25n}
.param release_time = {settled_start ? 1n : 40n}
vbias_en bias_en_source 0 pwl(0 {start_level} 0.5n {start_level} 0.6n {vdd})
rbias_en bias_en_source bias_en 100
vvco_en vco_en_source 0 pwl(0 {start_level} {vco_time} {start_level} {vco_time + 0.1n} {vdd})
rvco_en vco_en_source vco_en 100
vdiv_rst div_rst_source 0 pwl(0 {start_level} {vco_time} {start_level} {vco_time + 0.1n} {vdd}
+ {release_time} {vdd} {release_time + 0.1n} 0)
rdiv_rst div_rst_source div_rst 100

* Drive the buffer at 4.88 GHz around the VCO rail
* The differential peak is the smallest that the tank gives at its chosen codes.
.param lo_drive_diff=0.55
vtp tp_source vddv sin(0 {lo_drive_diff / 2} 4.88e9)
vtn tn_source vddv sin(0 {-lo_drive_diff / 2} 4.88e9)
rtp tp_source tp 150
rtn tn_source tn 150
.meas tran lo_drive_diff_v param='lo_drive_diff'

* RF ports from the EMF nodes, IF loads
xrfp rfp_emf rfp bench_rf_port
xrfn rfn_emf rfn bench_rf_port
xip ip bench_if_load
xin in bench_if_load
xqp qp bench_if_load
xqn qn bench_if_load

xdut vdd 0 bias_en vco_en div_rst ibias tp tn vddv nbias vvar1 vvar2 rfp rfn ip in qp qn lo_chain
