HOHLO VCO bench
.include ../circuits/coil.sp

* Feed the tank through the VCO header
.param header_ohm=5
vdd vdd 0 {vdd}
rheader vdd vddv {header_ohm} $ over twice the eight-unit VCO header's 1.9 ohm at ss_cold
.meas tran header_ohm param='header_ohm'

* Bias the tail from one diode unit
.param bias_current=100u
ibias vdd nbias {bias_current}
xdiode nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ the bias block's mirror diode, the unit that the tail copies
.meas tran bias_current_ua param='bias_current * 1e6'

* Set the channel levels from a copy of the bias ladder
* The ladder current is ideal here, so the levels follow the poly sheet as in
* the bias block, through the same 800 kohm filters.
.param ladder_current=800u
iladder vdd ladder2 {ladder_current}
xra1 ladder2 ladder1 0 sky130_fd_pr__res_high_po w=5.73 l=14.8 $ as XRA1 of the bias block
xra2 ladder2 ladder1 0 sky130_fd_pr__res_high_po w=5.73 l=14.8 $ as XRA2
xrb1 ladder1 0 0 sky130_fd_pr__res_high_po w=5.73 l=13 $ as XRB1
xrb2 ladder1 0 0 sky130_fd_pr__res_high_po w=5.73 l=13 $ as XRB2
xrf1 ladder1 vvar1 0 sky130_fd_pr__res_high_po w=0.35 l=800 $ as XRF1
xrf2 ladder2 vvar2 0 sky130_fd_pr__res_high_po w=0.35 l=800 $ as XRF2
.meas tran ladder_current_ua param='ladder_current * 1e6'

* Hold the control voltage and band code 3 through their source resistance
.param vctrl=0.85
vctrl vctrl_source 0 {vctrl}
rctrl vctrl_source vctrl 1k
vb0 b0_source 0 {vdd}
rb0 b0_source b0 1k
vb1 b1_source 0 {vdd}
rb1 b1_source b1 1k
vb2 b2_source 0 0
rb2 b2_source b2 1k
.meas tran vctrl_v param='vctrl'

* Start the tank with a short current pulse
* The run reads the steady state alone, so 0.12 pC puts about 0.2 V on the
* tank in place of its noise.
ikick tp tn pwl(0 0 10p 2m 60p 2m 70p 0)

* Tank with the lumped coil, buffered into the core
xv vddv 0 tp tn nbias vctrl vvar1 vvar2 b0 b1 b2 vco
xl tp tn vddv coil
.param release_time=4n
.include core_load.inc
xbuffer vddv 0 tp tn ckp ckn nbias buffer
* The capacitors are the LO chain's estimate of the route from the tank pins to the buffer.
ctp tp 0 5f
ctn tn 0 5f

* Read the frequency over eight periods and the amplitude from 8 ns
etank tank 0 tp tn 1
.meas tran first when v(tank)=0 rise=1 td=8n
.meas tran last when v(tank)=0 rise=9 td=8n
.meas tran f_vco_ghz param='8 / (last - first) / 1e9'
.meas tran tank_max max v(tank) from=8n to=10n
.meas tran tank_min min v(tank) from=8n to=10n
.meas tran amplitude_v param='(tank_max - tank_min) / 2'

.control
set num_threads=1
save v(tank)
* Steps of at most 2 ps, as in the tuning runs, leave the trapezoidal
* rule's frequency error near 0.04%.
tran 2p 10.0037n 0 2p
* Quit here, because batch ngspice otherwise runs the deck a second time and
* the param measures fail on that pass.
quit
.endc
.end
