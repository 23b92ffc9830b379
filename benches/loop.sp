LO driver input stage loop gain
.include ../circuits/lo_driver.sp

* Supply and divider-side source
vdd vdd 0 {vdd}
vin source 0 {vdd-0.3}
rin source in 600

* Stage under test, loaded by the next stage
xs vdd 0 in x y rb lo_selfbias
xa vdd 0 y z lo_amp
xo vdd 0 z out lo_inverter

* Add the wiring that extraction finds on the stage's nets
.param x_wire=0 y_wire=0
cxw x 0 {x_wire}
cyw y 0 {y_wire}

* Break the loop at the feedback resistor
lbreak y rb 1e9
cbreak rb inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 40 1e5 1e11
let t = -v(y)/v(rb)
wrdata loop.dat t
.endc
.end
