HOHLO power-down bench
.include ../circuits/hohlo.sp
.include ../build/seq/hohlo_seq.spice
.include fixtures.inc

* Supplies, bias current through an ammeter
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
xibias bench ibias_source bench_ibias
vibias ibias_source ibias 0

* Hold PD high with CLK32 running
vpd pd_source 0 {vdd}
rpd pd_source pd 100
vclk clk_source 0 pulse(0 {vdd} 0.0497n 100p 100p 15.525n 31.25n)
rclk clk_source clk32 100

* Static tuning inputs
vctrl vctrl_source 0 0.9
rctrl vctrl_source vctrl 1k
vband0 band0 0 0
vband1 band1 0 0
vband2 band2_source 0 {vdd}
rband2 band2_source band2 1k

* RF port and IF loads
vrfp rfp_emf 0 0
vrfn rfn_emf 0 0
xrfp rfp_emf rfp bench_rf_port
xrfn rfn_emf rfn bench_rf_port
xip ip bench_if_load
xin in bench_if_load
xqp qp bench_if_load
xqn qn bench_if_load

xdut vdd 0 pd clk32 ibias vctrl band0 band1 band2 rfp rfn ip in qp qn lo_ready hohlo

* Measure the sequencer's share on a copy with its own supply
vseq sequencer 0 {vdd}
xseq sequencer 0 pd clk32 seq_bias_en seq_vco_en seq_div_rst seq_ready hohlo_seq

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) i(vibias) i(vseq)
* Leakage is steady from the second CLK32 period on
tran 20p 126.037n 0 100p
let idd = -i(vdd)
let ibias = i(vibias)
let iseq = -i(vseq)
wrdata pd.dat idd ibias iseq
.endc
.end
