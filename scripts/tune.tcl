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

    # Control voltages whose KVCO the PLL's loop design takes
    variable kvcoControls {0.4 0.8 1.2}

    # Supply step of the pushing runs
    variable supplyStep 0.1
    variable supplyMax 1.98

    # Runs of each code, a dict of code to a list of {vctrl result} by VCTRL
    variable runs {}
}

# Run one control voltage of a code, once
proc tune::run {code vctrl} {
    variable runs
    set vctrl [format %.4f $vctrl]
    set points [expr {[dict exists $runs $code] ? [dict get $runs $code] : {}}]
    foreach point $points {
        if {abs([lindex $point 0] - $vctrl) < 1e-6} {
            return [dict get [lindex $point 1] lo]
        }
    }
    set result [tank::measure $code $vctrl 1]
    lappend points [list $vctrl $result]
    dict set runs $code [lsort -real -index 0 $points]
    return [dict get $result lo]
}

# Runs of a code as {vctrl lo} pairs by VCTRL
proc tune::curve {code} {
    variable runs
    if {![dict exists $runs $code]} {
        lo::fail "band code $code has no runs"
    }
    lmap point [dict get $runs $code] {list [lindex $point 0] [dict get [lindex $point 1] lo]}
}

# Sign of the tuning slope from the ends of the control range
proc tune::slope_sign {code} {
    set pairs [curve $code]
    set first [lindex $pairs 0 1]
    set last [lindex $pairs end 1]
    if {$first == $last} {
        lo::fail "the LO of band code $code does not tune"
    }
    return [expr {$last > $first ? 1 : -1}]
}

# Find the control voltage at which the LO crosses a target
# The curve must be monotonic, in the direction of its ends. Each run goes
# half a final bracket width past the linear interpolation of the present
# bracket, toward its far end. Plain interpolation creeps up on a crossing
# from one side where the curve bends, and the step past it closes the
# bracket from both sides. The answer is interpolated inside the final
# bracket, and KVCO is that bracket's slope.
proc tune::crossing {code target} {
    variable bracketV
    variable maxRuns
    for {set run 0} {1} {incr run} {
        set sign [slope_sign $code]
        set pairs [curve $code]
        set bracket {}
        foreach first [lrange $pairs 0 end-1] second [lrange $pairs 1 end] {
            lassign $first v1 f1
            lassign $second v2 f2
            if {($f2 - $f1) * $sign < 0} {
                lo::fail [format "the LO of band code %d turns with VCTRL between %.3f and %.3f V" \
                    $code $v1 $v2]
            }
            if {![llength $bracket] && ($f1 - $target) * ($f2 - $target) <= 0 && $f1 != $f2} {
                set bracket [list $v1 $f1 $v2 $f2]
            }
        }
        if {![llength $bracket]} {
            lo::fail [format "no run of band code %d brackets %.3f GHz" $code [expr {$target / 1e9}]]
        }
        lassign $bracket v1 f1 v2 f2
        set slope [expr {($f2 - $f1) / ($v2 - $v1)}]
        if {$v2 - $v1 <= $bracketV} {
            return [list [expr {$v1 + ($target - $f1) / $slope}] $slope]
        }
        if {$run >= $maxRuns} {
            lo::fail [format "VCTRL for %.3f GHz in band code %d is not bracketed in %d runs" \
                [expr {$target / 1e9}] $code $maxRuns]
        }

        # Place the next run past the interpolated crossing
        set guess [expr {$v1 + ($target - $f1) / $slope}]
        set far [expr {abs($target - $f1) < abs($f2 - $target) ? 0.5 : -0.5}]
        set guess [expr {$guess + $far * $bracketV}]
        set edge [expr {0.1 * ($v2 - $v1)}]
        run $code [expr {min($v2 - $edge, max($v1 + $edge, $guess))}]
    }
}

# LO range of a code inside the control window
proc tune::window_range {code} {
    variable windowLow
    variable windowHigh
    set low [run $code $windowLow]
    set high [run $code $windowHigh]
    return [list [expr {min($low, $high)}] [expr {max($low, $high)}]]
}

# KVCO of a code at a control voltage
# A parabola goes through the three runs nearest the control voltage, and
# its slope there is the KVCO.
proc tune::kvco {code vctrl} {
    set pairs [curve $code]
    if {[llength $pairs] < 3} {
        lo::fail "band code $code has [llength $pairs] runs, three needed for its KVCO"
    }
    set nearest [lrange [lsort -real -index 1 [lmap pair $pairs {list $pair [expr {abs([lindex $pair 0] - $vctrl)}]}]] 0 2]
    lassign [lmap item $nearest {lindex $item 0}] first second third
    lassign $first x0 y0
    lassign $second x1 y1
    lassign $third x2 y2
    set d01 [expr {($y1 - $y0) / ($x1 - $x0)}]
    set d12 [expr {($y2 - $y1) / ($x2 - $x1)}]
    set curvature [expr {($d12 - $d01) / ($x2 - $x0)}]
    return [expr {$d01 + $curvature * (2.0 * $vctrl - $x0 - $x1)}]
}

# Overlap of two codes' LO ranges inside the window
proc tune::overlap {first second} {
    lassign $first low1 high1
    lassign $second low2 high2
    return [expr {min($high1, $high2) - max($low1, $low2)}]
}

# Measure one code at both ends of the range and find its band edges
# The lower and higher LO of the range are the tuning edges whatever the
# slope's sign, and the band's ends in VCTRL are the lower and higher of the
# two crossings.
proc tune::edges {code} {
    variable runs
    variable controlLow
    variable controlHigh
    variable windowLow
    variable windowHigh
    variable bandLow
    variable bandHigh
    puts "band code $code"
    set first [run $code $controlLow]
    set last [run $code $controlHigh]
    set low [expr {min($first, $last)}]
    set high [expr {max($first, $last)}]
    set result [dict create code $code f_low $low f_high $high]
    if {$low > $bandLow || $high < $bandHigh} {
        puts [format "  band code %d spans %.4f to %.4f GHz and misses the band" $code \
            [expr {$low / 1e9}] [expr {$high / 1e9}]]
        dict set result margin -1.0
        dict set result lean [expr {$low > $bandLow ? 1 : -1}]
        return $result
    }
    set sign [slope_sign $code]
    dict set result range [window_range $code]
    run $code $tank::centreControl
    lassign [crossing $code $bandLow] v2400 k2400
    lassign [crossing $code $bandHigh] v2480 k2480
    set vLow [expr {min($v2400, $v2480)}]
    set vHigh [expr {max($v2400, $v2480)}]
    set margin [expr {min($vLow - $windowLow, $windowHigh - $vHigh)}]
    puts [format "  2.400 GHz at %.3f V (%.0f MHz/V), 2.480 GHz at %.3f V (%.0f MHz/V), window margin %.3f V" \
        $v2400 [expr {$k2400 / 1e6}] $v2480 [expr {$k2480 / 1e6}] $margin]
    dict set result v_2400 $v2400
    dict set result v_2480 $v2480
    dict set result v_low $vLow
    dict set result v_high $vHigh
    dict set result k_2400 $k2400
    dict set result k_2480 $k2480
    dict set result margin $margin

    # Lean toward the code that moves the band to the window's middle
    # A higher code adds capacitance and moves the band in VCTRL the way the
    # LO tunes, up for a rising slope and down for a falling one.
    set up [expr {$vLow - $windowLow < $windowHigh - $vHigh}]
    dict set result lean [expr {$up ? $sign : -$sign}]
    set results [lmap point [dict get $runs $code] {lindex $point 1}]
    dict set result amplitude [tcl::mathfunc::min {*}[lmap item $results {dict get $item amplitude}]]
    dict set result gate_peak [tcl::mathfunc::max {*}[lmap item $results {dict get $item gate_peak}]]
    return $result
}

# Run of a code whose LO is nearest a target, as {vctrl lo}
proc tune::nearest_run {code target} {
    set best {}
    foreach pair [curve $code] {
        if {![llength $best] || abs([lindex $pair 1] - $target) < abs([lindex $best 1] - $target)} {
            set best $pair
        }
    }
    return $best
}

# Supply pushing of a code at one of its runs, in Hz/V
# The second supply is a step above the corner's, or below it where that
# would pass the specified maximum.
proc tune::pushing {code vctrl} {
    variable supplyStep
    variable supplyMax
    set vdd $::env(SIGNOFF_VDD)
    set other [expr {$vdd + $supplyStep <= $supplyMax + 1e-9 ? $vdd + $supplyStep : $vdd - $supplyStep}]
    set other [format %.3f $other]
    set nominal [run $code $vctrl]
    set moved [dict get [tank::measure $code $vctrl 1 $other] lo]
    set slope [expr {($moved - $nominal) / ($other - $vdd)}]
    puts [format "  LO %.4f GHz at %.3f V and %.4f GHz at %s V, %.1f MHz/V" \
        [expr {$nominal / 1e9}] $vdd [expr {$moved / 1e9}] $other [expr {$slope / 1e6}]]
    return $slope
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
    set best [tune::edges $code]
    set next [expr {$code + [dict get $best lean]}]
    if {[dict get $best margin] < 0.25 && $next >= 0 && $next <= 7} {
        set other [tune::edges $next]
        if {[dict get $other margin] > [dict get $best margin]} {
            set best $other
        }
    }
    set code [dict get $best code]
    lo::figure code $code
    lo::figure code_estimate $estimate
    lo::figure f_low_ghz [expr {[dict get $best f_low] / 1e9}]
    lo::figure f_high_ghz [expr {[dict get $best f_high] / 1e9}]
    lo::figure band_peak_v $tank::bandPeak
    if {![dict exists $best v_low]} {
        puts "no code covers the band; reporting code $code"
        return
    }
    lo::figure vctrl_2400_v [dict get $best v_2400]
    lo::figure vctrl_2480_v [dict get $best v_2480]
    lo::figure vctrl_low_v [dict get $best v_low]
    lo::figure vctrl_high_v [dict get $best v_high]
    lo::figure vctrl_span_v [expr {[dict get $best v_high] - [dict get $best v_low]}]
    lo::figure kvco_2400_mhz_v [expr {[dict get $best k_2400] / 1e6}]
    lo::figure kvco_2480_mhz_v [expr {[dict get $best k_2480] / 1e6}]
    lo::figure tank_amplitude_v [dict get $best amplitude]
    lo::figure varactor_peak_v [dict get $best gate_peak]

    # Read KVCO where the loop design takes it
    foreach vctrl $tune::kvcoControls {
        lo::figure kvco_[string map {. p} $vctrl]_mhz_v [expr {[tune::kvco $code $vctrl] / 1e6}]
    }

    # Overlap the chosen code with each neighbour inside the window
    set range [dict get $best range]
    set overlaps {}
    foreach neighbour [list [expr {$code - 1}] [expr {$code + 1}]] name {lower higher} {
        if {$neighbour < 0 || $neighbour > 7} {
            puts "band code $code has no $name neighbour"
            continue
        }
        puts "band code $neighbour, window ends"
        set shared [tune::overlap $range [tune::window_range $neighbour]]
        puts [format "  overlap with band code %d %.1f MHz" $neighbour [expr {$shared / 1e6}]]
        lo::figure overlap_${name}_mhz [expr {$shared / 1e6}]
        lappend overlaps $shared
    }
    lo::figure overlap_mhz [expr {[tcl::mathfunc::min {*}$overlaps] / 1e6}]

    # Push the supply at the run nearest the band centre
    set middle [lindex [tune::nearest_run $code $tune::centre] 0]
    puts "band code $code, supply pushing at VCTRL $middle V"
    lo::figure pushing_mhz_v [expr {[tune::pushing $code $middle] / 1e6}]

    # Read the bias devices and the VCO header there
    set point [tank::operating $code $middle]
    set margin [expr {min([dict get $point mirror], [dict get $point ladder])}]
    puts [format "bias: VVAR1 %.4f V, VVAR2 %.4f V, mirror margin %.0f mV, ladder source margin %.0f mV" \
        [dict get $point vvar1] [dict get $point vvar2] [expr {[dict get $point mirror] * 1e3}] \
        [expr {[dict get $point ladder] * 1e3}]]
    lo::figure vvar1_v [dict get $point vvar1]
    lo::figure vvar2_v [dict get $point vvar2]
    lo::figure bias_margin_mv [expr {$margin * 1e3}]
    lo::figure vco_header_mv [expr {([dict get $point vdd] - [dict get $point vddv]) * 1e3}]
}
}
