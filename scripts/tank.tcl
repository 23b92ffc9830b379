# Tank transient for the tuning, wake and model benches

source [file join [file dirname [info script]] .. meas lo.tcl]

namespace eval tank {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable bandNodes {bandp0 bandn0 bandp1 bandn1 bandp2 bandn2}
    variable ratioTolerance 0.001
    variable bandPeak {}

    # Run length and measurement window
    # Every run starts from the operating point with the chain enabled, so no
    # power-up kick is left on the varactor gates when the window opens. The
    # tank reaches its amplitude within 2 ns of the start pulse, and the
    # varactor gates settle on their 2.6 kohm resistors with a time constant
    # near 2 ns, so the window opens 6 ns in. A window from 8 to 10 ns moved
    # the tune bench's band edges by at most 2.6 mV.
    variable stop 8.0037e-9
    variable window 2e-9

    # Control voltage at which band codes are compared
    variable centreControl 0.85

    # Supplies, bias current and the chain's loads, shared with the model bench
    variable supplyLines {* Supplies and bias current
vdd vdd 0 @VDD@
vbench bench 0 @VDD@
iref ref 0 100u
xref1 ref ref bench bench sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
xref2 ibias ref bench bench sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
}
    # Enables and static tuning inputs through their source resistance
    variable inputLines {* Enables held on
vbias_en bias_en_source 0 @VDD@
rbias_en bias_en_source bias_en 100
vvco_en vco_en_source 0 @VDD@
rvco_en vco_en_source vco_en 100
vdiv_rst div_rst_source 0 @DIV_RST@
rdiv_rst div_rst_source div_rst 100

* Static tuning inputs through their source resistance
vctrl vctrl_source 0 @VCTRL@
rctrl vctrl_source vctrl 1k
vb0 b0_source 0 @B0@
rb0 b0_source b0 1k
vb1 b1_source 0 @B1@
rb1 b1_source b1 1k
vb2 b2_source 0 @B2@
rb2 b2_source b2 1k
}
    variable chainLines {xdut vdd 0 bias_en vco_en div_rst ibias tp tn vddv nbias vvar1 vvar2 rfp rfn ip in qp qn lo_chain
rrfp rfp 0 50
rrfn rfn 0 50
rip ip 0 1k
rin in 0 1k
rqp qp 0 1k
rqn qn 0 1k
}
}

# Write one tuning deck
# An empty vdd takes the corner's supply. With op set the deck writes the
# operating point of the bias devices in place of the transient.
proc tank::write_deck {path code vctrl {vdd ""} {op 0}} {
    variable root
    if {$vdd eq ""} {
        set vdd $::env(SIGNOFF_VDD)
    }
    set channel [open $path w]
    puts $channel "HOHLO tuning run, band code $code, VCTRL $vctrl V"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel [lo::hierarchy_text [file join $root circuits lo_chain.sp]]
    # Release the divider after the tank has started
    set inputs [input_lines $code $vdd $vctrl "pwl(0 $vdd 4n $vdd 4.1n 0)"]
    set template [string map [list @SUPPLY@ [string trimright $tank::supplyLines] @INPUTS@ $inputs \
        @CHAIN@ [string trimright $tank::chainLines]] {
@SUPPLY@

@INPUTS@

* Start the tank with a short current pulse
* These runs read the steady state alone, so 0.12 pC puts about 0.2 V on the
* tank in place of its noise, whose random steps were breakpoints every 10 ps. The
* wake bench starts the tank from its noise.
ikick tp tn pwl(0 0 10p 2m 60p 2m 70p 0)

* Tank, chain and RF terminations
xv vddv 0 tp tn nbias vctrl vvar1 vvar2 b0 b1 b2 vco
xl tp tn vddv coil
@CHAIN@
@EXTRA@
@CONTROL@}]
    if {$op} {
        set control [operating_control]
    } else {
        set control [transient_control]
    }
    set template [string map [list @CONTROL@ $control] $template]
    puts $channel [string map [list @VDD@ $vdd @STOP@ $tank::stop @EXTRA@ [extra_lines]] $template]
    close $channel
}

# Enables and tuning inputs of one band code
# The band bits sit at the supply or at VSS, and the divider reset and VCTRL
# take the source text given.
proc tank::input_lines {code vdd vctrl reset} {
    variable inputLines
    set bits {}
    foreach bit {0 1 2} {
        lappend bits [expr {(($code >> $bit) & 1) ? $vdd : 0.0}]
    }
    lassign $bits band0 band1 band2
    string trimright [string map [list @VDD@ $vdd @DIV_RST@ $reset @VCTRL@ $vctrl \
        @B0@ $band0 @B1@ $band1 @B2@ $band2] $inputLines]
}

# Control section of a tuning run
proc tank::transient_control {} {
    return {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(tp) v(tn) v(xdut.xc.gi) v(xdut.xc.gib) v(vvar1) v(vvar2)
save v(xv.glp) v(xv.gln) v(xv.gmp) v(xv.gmn) v(xv.ghp) v(xv.ghn)
save v(xv.bandp0) v(xv.bandn0) v(xv.bandp1) v(xv.bandn1) v(xv.bandp2) v(xv.bandn2)
* The trapezoidal rule reads an oscillator low by about (w h)^2 / 12, 0.14%
* at 4 ps steps. Steps of at most 2 ps leave 0.04%, and 1 ps steps move
* the LO by 0.7 MHz.
tran 2p @STOP@ 0 2p
let tank = v(tp) - v(tn)
let lo = v(xdut.xc.gi) - v(xdut.xc.gib)
* Take the largest gate-to-channel voltage of the three sections, either sign
let low = max(v(xv.glp), v(xv.gln))
let middle = max(v(xv.gmp) - v(vvar1), v(xv.gmn) - v(vvar1))
let high = max(v(xv.ghp) - v(vvar2), v(xv.ghn) - v(vvar2))
let reverse = max(v(vvar2) - min(v(xv.ghp), v(xv.ghn)), v(vvar1) - min(v(xv.gmp), v(xv.gmn)))
let gate = max(max(low, middle), max(high, reverse))
let bandp0 = v(xv.bandp0)
let bandn0 = v(xv.bandn0)
let bandp1 = v(xv.bandp1)
let bandn1 = v(xv.bandn1)
let bandp2 = v(xv.bandp2)
let bandn2 = v(xv.bandn2)
wrdata tune.dat tank lo gate bandp0 bandn0 bandp1 bandn1 bandp2 bandn2
quit 0
.endc
.end}
}

# Control section of an operating-point run
# The saturation margin of a bias device is its drain-source voltage less its
# saturation voltage, both in magnitude.
proc tank::operating_control {} {
    return {
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let vdd = v(vdd)
let vddv = v(vddv)
let vvar1 = v(vvar1)
let vvar2 = v(vvar2)
let mirror = abs(@m.xdut.xb.xm1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xb.xm1.msky130_fd_pr__nfet_01v8[vdsat])
let ladder = abs(@m.xdut.xb.xp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xb.xp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
wrdata op.dat vdd vddv vvar1 vvar2 mirror ladder
quit 0
.endc
.end}
}

# Add or take capacitance on each tank side for a margin run
# TANK_EXTRA_CAP, in farads, is set only by the margin run outside CI. The
# tank is drawn, so the margin stands for the coil and the top-level routes,
# which are still a lumped model and estimates. A negative value stands for a
# lighter coil, and -40 fF a side is about a third of its winding capacitance.
proc tank::extra_lines {} {
    if {![info exists ::env(TANK_EXTRA_CAP)]} {
        return ""
    }
    set extra $::env(TANK_EXTRA_CAP)
    if {![string is double -strict $extra] || $extra < -40e-15} {
        lo::fail "TANK_EXTRA_CAP must be a capacitance in farads of -40e-15 or more, got '$extra'"
    }
    return "* Margin for parasitics not yet drawn\ncextra_p tp 0 $extra\ncextra_n tn 0 $extra"
}

# Folder name of one tank run
proc tank::run_name {code vctrl {vdd ""}} {
    set name [format "tune_b%d_v%s" $code [string map {. p} [format %.3f $vctrl]]]
    if {$vdd ne ""} {
        append name [format "_s%s" [string map {. p} [format %.3f $vdd]]]
    }
    return $name
}

# Run one deck in its own folder
proc tank::simulate {name deck what} {
    set folder [file join $::env(SIGNOFF_DIR) $name]
    file mkdir $folder
    if {[catch {exec ngspice -b $deck >& [file join $folder ngspice.log] } message]} {
        lo::fail "ngspice failed for $what: $message"
    }
    if {[catch {open [file join $folder ngspice.log]} log] == 0} {
        set text [read $log]
        close $log
        if {[string match -nocase "*simulation(s) aborted*" $text]} {
            lo::fail "ngspice aborted the run for $what"
        }
    }
    return $folder
}

# Read the bias operating point at one code and control voltage
proc tank::operating {code vctrl} {
    set name "[run_name $code $vctrl]_op"
    set deck [file join $::env(SIGNOFF_DIR) $name.sp]
    write_deck $deck $code $vctrl "" 1
    puts "operating point of band code $code at VCTRL $vctrl V"
    set folder [simulate $name $deck "the operating point of band code $code"]
    file rename -force [file join [pwd] op.dat] [file join $folder op.dat]
    return [lo::read_row [file join $folder op.dat] {vdd vddv vvar1 vvar2 mirror ladder}]
}

# Simulate one code and control voltage
# The result holds the LO and VCO frequencies, the tank amplitude and the
# stress peaks. With divided set, the LO must be half the tank frequency. Without it the
# LO is not read, so a divider that cannot follow the far end of the map
# does not stop the code estimate.
proc tank::measure {code vctrl divided {vdd ""}} {
    variable bandNodes
    variable ratioTolerance
    variable bandPeak
    variable window
    set name [run_name $code $vctrl $vdd]
    set deck [file join $::env(SIGNOFF_DIR) $name.sp]
    write_deck $deck $code $vctrl $vdd
    if {$vdd eq ""} {
        puts "running band code $code at VCTRL $vctrl V"
    } else {
        puts "running band code $code at VCTRL $vctrl V and VDD $vdd V"
    }
    set folder [simulate $name $deck "band code $code at VCTRL $vctrl V"]
    file rename -force [file join [pwd] tune.dat] [file join $folder tune.dat]
    set data [lo::read_data [file join $folder tune.dat] time [list tank lo gate {*}$bandNodes]]
    set time [dict get $data time]
    set stop [lindex $time end]
    set start [expr {$stop - $window}]

    # Read the tank, the varactor and the band bank
    set vco [lo::frequency $time [dict get $data tank] $start $stop 0.0 0.05]
    lassign [lo::extremes $time [dict get $data tank] $start $stop] tankMin tankMax
    lassign [lo::extremes $time [dict get $data gate] $start $stop] gateMin gatePeak
    lassign [lo::highest $time $data $bandNodes $start $stop] runPeak bandNode
    if {$bandPeak eq "" || $runPeak > $bandPeak} {
        set bandPeak $runPeak
    }
    set amplitude [expr {($tankMax - $tankMin) / 2.0}]
    set result [dict create lo {} vco $vco amplitude $amplitude gate_peak $gatePeak \
        band_peak $runPeak band_node $bandNode]
    set report [format "  VCO %.4f GHz, tank %.3f V peak, varactor gate %.3f V peak, %s %.3f V peak" \
        [expr {$vco / 1e9}] $amplitude $gatePeak $bandNode $runPeak]
    if {!$divided} {
        puts $report
        return $result
    }

    # Refuse a divider that miscounts
    set lo [lo::frequency $time [dict get $data lo] $start $stop 0.0 0.1]
    puts [format "%s, LO %.4f GHz" $report [expr {$lo / 1e9}]]
    if {![lo::is_half $vco $lo $ratioTolerance]} {
        lo::fail [format "divided LO %.5f GHz is not half the VCO %.5f GHz (band code %d, VCTRL %s V)" \
            [expr {$lo / 1e9}] [expr {$vco / 1e9}] $code $vctrl]
    }
    dict set result lo $lo
    return $result
}

# Estimate the band code that puts the LO at a target
# The tank runs at both ends of the bank, and the code follows from 1/f^2,
# which is linear in the switched capacitance. The estimate is fractional.
proc tank::code_estimate {vctrl target} {
    set highest [expr {[dict get [measure 0 $vctrl 0] vco] / 2.0}]
    set lowest [expr {[dict get [measure 7 $vctrl 0] vco] / 2.0}]
    return [code_from $highest $lowest $target]
}

# Fractional code from the LO of codes 0 and 7
proc tank::code_from {highest lowest target} {
    if {!($highest > $lowest && $lowest > 0)} {
        lo::fail "code 0 must give a higher LO than code 7, got $highest and $lowest Hz"
    }
    set perCode [expr {(1.0 / $lowest**2 - 1.0 / $highest**2) / 7.0}]
    return [expr {(1.0 / $target**2 - 1.0 / $highest**2) / $perCode}]
}

# LO of one band code from the LO of codes 0 and 7
proc tank::code_lo {highest lowest code} {
    set perCode [expr {(1.0 / $lowest**2 - 1.0 / $highest**2) / 7.0}]
    return [expr {1.0 / sqrt(1.0 / $highest**2 + $code * $perCode)}]
}
