LO driver input stage loop gain
.include ../circuits/lo_driver.sp

* Supply and divider-side source
vdd vdd 0 {vdd}
vin source 0 {vdd-0.3}
rin source in 800

* Stage under test, loaded by the next stage
xs vdd 0 in x y rb lo_selfbias
xl vdd 0 y z 0 vdd vdd 0 lo_gate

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
