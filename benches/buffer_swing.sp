HOHLO buffer swing bench

* Feed the buffer through the VCO header
.param header_ohm=5
vdd vdd 0 {vdd}
rheader vdd vddv {header_ohm} $ over twice the eight-unit VCO header's 1.9 ohm at ss_cold
.meas tran header_ohm param='header_ohm'

* Bias the tail from one diode unit
.param bias_current=100u
ibias vdd nbias {bias_current}
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the bias block's mirror diode, the unit that the tail copies
.meas tran bias_current_ua param='bias_current * 1e6'

* Drive the buffer at 4.88 GHz around the VCO rail
* The differential peak is the smallest that the tank gives at its chosen codes.
.param lo_drive_diff=0.55
.param tank_ohm=150
vtp tp_source vddv sin(0 {lo_drive_diff / 2} 4.88e9)
vtn tn_source vddv sin(0 {-lo_drive_diff / 2} 4.88e9)
rtp tp_source tp {tank_ohm} $ the tank's source resistance, as the LO benches drive it
rtn tn_source tn {tank_ohm} $ matched to rtp
.meas tran lo_drive_diff_v param='lo_drive_diff'
.meas tran tank_ohm param='tank_ohm'

* Load the buffer with the core, released at 1 ns
.param release_time=1n
.include core_load.inc
xbuffer vddv 0 tp tn ckp ckn nbias buffer

* Read the swing and common mode over ten periods from 3 ns
eck ck_diff 0 ckp ckn 1
.meas tran ck_max max v(ck_diff) from=3n to=5.04918n
.meas tran ck_min min v(ck_diff) from=3n to=5.04918n
.meas tran swing_v param='(ck_max - ck_min) / 2'
.meas tran ckp_mean avg v(ckp) from=3n to=5.04918n
.meas tran ckn_mean avg v(ckn) from=3n to=5.04918n
.meas tran out_cm_v param='(ckp_mean + ckn_mean) / 2'

.control
set num_threads=1
save v(ck_diff) v(ckp) v(ckn)
* Steps of at most 8 ps, 25 to the clock period
tran 2p 5.1n 0 8p
* Quit here, because batch ngspice otherwise runs the deck a second time and
* the param measures fail on that pass.
quit
.endc
.end
