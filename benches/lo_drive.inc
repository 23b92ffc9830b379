* LO chain driven as the tank drives it

* Supplies and bias current
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
xibias bench ibias bench_ibias

* Enables with real edges, in the sequencer's order
vbias_en bias_en_source 0 pwl(0 0 0.5n 0 0.6n {vdd})
rbias_en bias_en_source bias_en 100
vvco_en vco_en_source 0 pwl(0 0 25n 0 25.1n {vdd})
rvco_en vco_en_source vco_en 100
vdiv_rst div_rst_source 0 pwl(0 0 25n 0 25.1n {vdd} 40n {vdd} 40.1n 0)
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

xdut vdd 0 bias_en vco_en div_rst ibias tp tn vddv nbias vvar rfp rfn ip in qp qn lo_chain
