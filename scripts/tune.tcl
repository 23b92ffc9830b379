# Band search and band edges in VCTRL

source [file join [file dirname [info script]] tank.tcl]

namespace eval tune {
    variable bandLow 2.400e9
    variable bandHigh 2.480e9
    variable centre 2.440e9

    # Control range and the window that a charge pump holds at 1.62 V
    variable controlLow 0.2
    variable controlHigh 1.6
    variable windowLow 0.4
    variable windowHigh 1.4

    # Bracket width in VCTRL at which a band edge is taken
    # Linear interpolation over 80 mV of this curve is good to a few mV.
    variable bracketV 0.08
    variable maxRuns 8

    # Runs of the code under search, each {vctrl result}
    variable points {}
}

# Run one control voltage of the code under search
proc tune::run {code vctrl} {
    variable points
    set result [tank::measure $code [format %.4f $vctrl] 1]
    lappend points [list $vctrl $result]
    set points [lsort -real -index 0 $points]
    return [dict get $result lo]
}

# Find the control voltage at which the LO crosses a target
# Each run goes half a final bracket width past the linear interpolation of
# the present bracket, toward its far end. Plain interpolation creeps up on a
# crossing from one side where the curve bends, and the step past it closes
# the bracket from both sides. The answer is interpolated inside the final
# bracket, and KVCO is that bracket's slope.
proc tune::crossing {code target} {
    variable points
    variable bracketV
    variable maxRuns
    for {set run 0} {1} {incr run} {
        set below {}
        set above {}
        set previous {}
        foreach point $points {
            lassign $point vctrl result
            set lo [dict get $result lo]
            if {[llength $previous] && $lo < [lindex $previous 1]} {
                lo::fail [format "the LO of band code %d falls with VCTRL between %.3f and %.3f V" \
                    $code [lindex $previous 0] $vctrl]
            }
            set previous [list $vctrl $lo]
            if {$lo <= $target} {
                set below [list $vctrl $lo]
            } elseif {![llength $above]} {
                set above [list $vctrl $lo]
            }
        }
        if {![llength $below] || ![llength $above]} {
            lo::fail [format "no run of band code %d brackets %.3f GHz" $code [expr {$target / 1e9}]]
        }
        lassign $below v1 f1
        lassign $above v2 f2
        if {$v2 - $v1 <= $bracketV} {
            set slope [expr {($f2 - $f1) / ($v2 - $v1)}]
            return [list [expr {$v1 + ($target - $f1) / $slope}] $slope]
        }
        if {$run >= $maxRuns} {
            lo::fail [format "VCTRL for %.3f GHz in band code %d is not bracketed in %d runs" \
                [expr {$target / 1e9}] $code $maxRuns]
        }

        # Place the next run past the interpolated crossing
        set guess [expr {$v1 + ($target - $f1) * ($v2 - $v1) / ($f2 - $f1)}]
        set far [expr {$target - $f1 < $f2 - $target ? 0.5 : -0.5}]
        set guess [expr {$guess + $far * $bracketV}]
        set edge [expr {0.1 * ($v2 - $v1)}]
        run $code [expr {min($v2 - $edge, max($v1 + $edge, $guess))}]
    }
}

# Measure one code at both ends of the range and find its band edges
proc tune::edges {code} {
    variable points
    variable controlLow
    variable controlHigh
    variable windowLow
    variable windowHigh
    variable bandLow
    variable bandHigh
    set points {}
    puts "band code $code"
    set low [run $code $controlLow]
    set high [run $code $controlHigh]
    set result [dict create code $code f_low $low f_high $high]
    if {$low > $bandLow || $high < $bandHigh} {
        puts [format "  band code %d spans %.4f to %.4f GHz and misses the band" $code \
            [expr {$low / 1e9}] [expr {$high / 1e9}]]
        dict set result margin -1.0
        dict set result lean [expr {$low > $bandLow ? 1 : -1}]
        return $result
    }
    run $code $tank::centreControl
    lassign [crossing $code $bandLow] vLow kLow
    lassign [crossing $code $bandHigh] vHigh kHigh
    set margin [expr {min($vLow - $windowLow, $windowHigh - $vHigh)}]
    puts [format "  2.400 GHz at %.3f V (%.0f MHz/V), 2.480 GHz at %.3f V (%.0f MHz/V), window margin %.3f V" \
        $vLow [expr {$kLow / 1e6}] $vHigh [expr {$kHigh / 1e6}] $margin]
    dict set result v_low $vLow
    dict set result v_high $vHigh
    dict set result k_low $kLow
    dict set result k_high $kHigh
    dict set result margin $margin
    dict set result lean [expr {$vLow - $windowLow < $windowHigh - $vHigh ? 1 : -1}]
    set amplitudes [lmap point $points {dict get [lindex $point 1] amplitude}]
    dict set result amplitude [tcl::mathfunc::min {*}$amplitudes]
    dict set result gate_peak [tcl::mathfunc::max {*}[lmap point $points {dict get [lindex $point 1] gate_peak}]]
    return $result
}

# Run the bench when called as a script, not when a test sources it
if {[file normalize $::argv0] eq [file normalize [info script]]} {
lo::run {
    lo::command_start
    lo::environment SIGNOFF_VDD

    # Estimate the code from the tank frequency at both ends of the bank
    set estimate [tank::code_estimate $tank::centreControl $tune::centre]
    set code [expr {max(0, min(7, round($estimate)))}]
    puts [format "estimated band code %.2f" $estimate]

    # Try the neighbour toward which the band leans, and keep the better
    # A higher code adds capacitance and moves the band up in VCTRL.
    set best [tune::edges $code]
    set next [expr {$code + [dict get $best lean]}]
    if {[dict get $best margin] < 0.25 && $next >= 0 && $next <= 7} {
        set other [tune::edges $next]
        if {[dict get $other margin] > [dict get $best margin]} {
            set best $other
        }
    }
    if {![dict exists $best v_low]} {
        puts "no code covers the band; reporting code [dict get $best code]"
    }

    lo::figure code [dict get $best code]
    lo::figure code_estimate $estimate
    lo::figure f_low_ghz [expr {[dict get $best f_low] / 1e9}]
    lo::figure f_high_ghz [expr {[dict get $best f_high] / 1e9}]
    if {[dict exists $best v_low]} {
        lo::figure vctrl_2400_v [dict get $best v_low]
        lo::figure vctrl_2480_v [dict get $best v_high]
        lo::figure vctrl_span_v [expr {[dict get $best v_high] - [dict get $best v_low]}]
        lo::figure kvco_2400_mhz_v [expr {[dict get $best k_low] / 1e6}]
        lo::figure kvco_2480_mhz_v [expr {[dict get $best k_high] / 1e6}]
        lo::figure tank_amplitude_v [dict get $best amplitude]
        lo::figure varactor_peak_v [dict get $best gate_peak]
    }
    lo::figure band_peak_v $tank::bandPeak
}
}
