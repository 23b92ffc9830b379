# Band edge search tests

package require tcltest 2.5
tcltest::configure -verbose {pass error}
namespace import tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
set argv0 [info script]
source [file join $root scripts tune.tcl]

# Stand in a tuning curve for the tank runs
# The rising curve is an S of 2 x 100 MHz about 2.44 GHz with a small linear
# part, and its exact crossings were found by bisection: 2.400 GHz at 0.62484 V
# (235 MHz/V) and 2.480 GHz at 0.91174 V (268 MHz/V). The falling curve is
# the same S mirrored about 0.8 V, so its crossings lie at 1.6 V less those.
set rising {2.44e9 + 0.1e9 * tanh(($vctrl - 0.8) / 0.35) + 0.01e9 * $vctrl}
set falling {2.44e9 + 0.1e9 * tanh((0.8 - $vctrl) / 0.35) + 0.01e9 * (1.6 - $vctrl)}
set curve $rising
set pushing 0.0
set runs 0
set env(SIGNOFF_VDD) 1.62
proc tank::measure {code vctrl divided {vdd ""}} {
    incr ::runs
    set lo [expr $::curve]
    if {$vdd ne ""} {
        set lo [expr {$lo + $::pushing * ($vdd - $::env(SIGNOFF_VDD))}]
    }
    return [dict create lo $lo vco [expr {2.0 * $lo}] amplitude [expr {0.7 - 0.01 * $vctrl}] gate_peak [expr {1.6 - $vctrl}]]
}

# Start a test with no runs and one curve
proc fresh {{text ""}} {
    set tune::runs {}
    set ::runs 0
    set ::curve [expr {$text eq "" ? $::rising : $text}]
}

# Compare a number with a tolerance
proc near {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

# Report the message of a failure
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "failed: $message"
    }
    return "passed: $message"
}

test edges-known {both band edges of a rising curve within 2 mV} -body {
    fresh
    set result [tune::edges 4]
    list [near [dict get $result v_2400] 0.62484 0.002] [near [dict get $result v_2480] 0.91174 0.002] \
        [near [dict get $result v_low] 0.62484 0.002] [near [dict get $result v_high] 0.91174 0.002] [expr {$runs <= 14}]
} -result {ok ok ok ok 1}

test edges-falling-known {both band edges of a falling curve, the 2.480 GHz one lower in VCTRL} -body {
    fresh $falling
    set result [tune::edges 4]
    list [near [dict get $result v_2400] 0.97516 0.002] [near [dict get $result v_2480] 0.68826 0.002] \
        [near [dict get $result v_low] 0.68826 0.002] [near [dict get $result v_high] 0.97516 0.002]
} -result {ok ok ok ok}

test edges-kvco {KVCO at both edges within 5%, with the sign of the slope} -body {
    fresh
    set result [tune::edges 4]
    set up [list [near [expr {[dict get $result k_2400] / 1e6}] 235 12] [near [expr {[dict get $result k_2480] / 1e6}] 268 13]]
    fresh $falling
    set result [tune::edges 4]
    list {*}$up [near [expr {[dict get $result k_2400] / 1e6}] -235 12] [near [expr {[dict get $result k_2480] / 1e6}] -268 13]
} -result {ok ok ok ok}

test edges-tuning-edges {the tuning edges are the lower and higher LO of the range whatever the slope} -body {
    set vctrl 0.2
    set riseLow [expr $rising]
    set fallHigh [expr $falling]
    set vctrl 1.6
    set riseHigh [expr $rising]
    set fallLow [expr $falling]
    fresh
    set up [tune::edges 4]
    fresh $falling
    set down [tune::edges 4]
    list [near [dict get $up f_low] $riseLow 1.0] [near [dict get $up f_high] $riseHigh 1.0] \
        [near [dict get $down f_low] $fallLow 1.0] [near [dict get $down f_high] $fallHigh 1.0]
} -result {ok ok ok ok}

test edges-margin {window margin is the nearer window end, and a rising band low in the window leans higher} -body {
    fresh
    set result [tune::edges 4]
    list [near [dict get $result margin] [expr {0.62484 - 0.4}] 0.002] [dict get $result lean]
} -result {ok 1}

test edges-lean-falling {a falling band low in the window leans toward a lower code} -body {
    fresh $falling
    set result [tune::edges 4]
    list [near [dict get $result margin] [expr {0.68826 - 0.4}] 0.002] [dict get $result lean]
} -result {ok -1}

test edges-lean-high {a rising band close to the window top leans toward a lower code} -body {
    fresh {2.34e9 + 0.1e9 * tanh(($vctrl - 0.8) / 0.35) + 0.01e9 * $vctrl}
    dict get [tune::edges 4] lean
} -result -1

test edges-lean-falling-high {a falling band close to the window top leans toward a higher code} -body {
    fresh {2.80e9 - 0.3e9 * $vctrl}
    set result [tune::edges 4]
    list [near [dict get $result v_high] [expr {0.4 / 0.3}] 0.002] [dict get $result lean]
} -result {ok 1}

test edges-worst-of-runs {amplitude is the smallest and gate peak the largest of the runs} -body {
    fresh
    set result [tune::edges 4]
    list [near [dict get $result amplitude] [expr {0.7 - 0.016}] 1e-9] [near [dict get $result gate_peak] 1.4 1e-9]
} -result {ok ok}

test edges-miss-high {a code whose LO is above the band misses it and leans higher} -body {
    fresh {2.42e9 + 0.2e9 * $vctrl}
    set result [tune::edges 4]
    list [dict get $result margin] [dict get $result lean] [dict exists $result v_low]
} -result {-1.0 1 0}

test edges-miss-low {a code whose LO is below the band leans lower, for either slope} -body {
    fresh {2.30e9 + 0.1e9 * $vctrl}
    set up [tune::edges 4]
    fresh {2.46e9 - 0.1e9 * $vctrl}
    set down [tune::edges 4]
    list [dict get $up margin] [dict get $up lean] [dict get $down margin] [dict get $down lean]
} -result {-1.0 -1 -1.0 -1}

test edges-turning {an LO that turns against its slope fails} -body {
    fresh {2.30e9 + 0.2e9 * $vctrl - 0.2e9 * ($vctrl > 0.5 && $vctrl < 0.9)}
    string match "failed:*turns with VCTRL*" [failure {tune::edges 4}]
} -result 1

test edges-turning-falling {a falling LO that rises in one step fails} -body {
    fresh {2.60e9 - 0.2e9 * $vctrl + 0.2e9 * ($vctrl > 0.5 && $vctrl < 0.9)}
    string match "failed:*turns with VCTRL*" [failure {tune::edges 4}]
} -result 1

test runs-once {a control voltage already run is not run again} -body {
    fresh
    tune::run 4 0.6
    tune::run 4 0.6000
    list $runs [llength [tune::curve 4]]
} -result {1 1}

test kvco-quadratic {KVCO of a parabola is its exact slope, from runs in any order} -body {
    fresh {2.3e9 + 0.3e9 * $vctrl - 0.1e9 * $vctrl * $vctrl}
    foreach vctrl {1.6 0.2 1.0 0.5} {
        tune::run 4 $vctrl
    }
    list [near [tune::kvco 4 0.8] [expr {0.3e9 - 0.2e9 * 0.8}] 1.0] [near [tune::kvco 4 1.4] [expr {0.3e9 - 0.2e9 * 1.4}] 1.0]
} -result {ok ok}

test kvco-few-runs {KVCO from fewer than three runs fails} -body {
    fresh
    tune::run 4 0.2
    tune::run 4 1.6
    string match "failed:*three needed*" [failure {tune::kvco 4 0.8}]
} -result 1

test overlap-known {overlap of two ranges in both orders, and a gap is negative} -body {
    list [near [tune::overlap {2.30e9 2.50e9} {2.35e9 2.60e9}] 0.15e9 1.0] \
        [near [tune::overlap {2.35e9 2.60e9} {2.30e9 2.50e9}] 0.15e9 1.0] \
        [near [tune::overlap {2.30e9 2.40e9} {2.45e9 2.60e9}] -0.05e9 1.0]
} -result {ok ok ok}

test window-range {a window range is the lower and higher LO at the window ends} -body {
    fresh $falling
    lassign [tune::window_range 4] low high
    set vctrl 1.4
    set expectLow [expr $falling]
    set vctrl 0.4
    set expectHigh [expr $falling]
    list [near $low $expectLow 1.0] [near $high $expectHigh 1.0]
} -result {ok ok}

test nearest-run {the run nearest a target, placed first and last} -body {
    fresh {2.30e9 + 0.2e9 * $vctrl}
    foreach vctrl {0.65 0.9 1.2} {
        tune::run 4 $vctrl
    }
    set first [lindex [tune::nearest_run 4 2.43e9] 0]
    set last [lindex [tune::nearest_run 4 2.53e9] 0]
    list $first $last
} -result {0.6500 1.2000}

test pushing-known {pushing is the LO step over the supply step, with its sign} -body {
    fresh
    set pushing -30e6
    set low [tune::pushing 4 0.9]
    set env(SIGNOFF_VDD) 1.98
    set high [tune::pushing 4 0.9]
    set env(SIGNOFF_VDD) 1.62
    set pushing 0.0
    list [near $low -30e6 1e3] [near $high -30e6 1e3]
} -result {ok ok}

test code-from-known {fractional code of a target from codes 0 and 7} -body {
    # 1/f^2 is 1/2.8^2 at code 0 and 1/2.2^2 at code 7, so 2.44 GHz lies at 3.70
    near [tank::code_from 2.8e9 2.2e9 2.44e9] [expr {7.0 * (1 / 2.44**2 - 1 / 2.8**2) / (1 / 2.2**2 - 1 / 2.8**2)}] 1e-9
} -result ok

test code-lo-ends {codes 0 and 7 give back their own LO, and a code between lies between} -body {
    list [near [tank::code_lo 2.8e9 2.2e9 0] 2.8e9 1.0] [near [tank::code_lo 2.8e9 2.2e9 7] 2.2e9 1.0] \
        [near [tank::code_from 2.8e9 2.2e9 [tank::code_lo 2.8e9 2.2e9 3]] 3.0 1e-9]
} -result {ok ok ok}

test code-from-order {codes 0 and 7 given the wrong way round fail} -body {
    string match "failed:*code 0 must give a higher LO*" [failure {tank::code_from 2.2e9 2.8e9 2.44e9}]
} -result 1

test code-from-garbled {a non-numeric LO fails} -body {
    string match "failed:*" [failure {tank::code_from abc 2.2e9 2.44e9}]
} -result 1

# Fail the run on any failed or skipped test
set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
tcltest::cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
