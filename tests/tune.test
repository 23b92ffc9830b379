# Band edge search tests

package require tcltest 2.5
tcltest::configure -verbose {pass error}
namespace import tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
set argv0 [info script]
source [file join $root scripts tune.tcl]

# Stand in a tuning curve for the tank runs
# The curve is an S of 2 x 100 MHz about 2.44 GHz with a small linear part,
# and its exact crossings were found by bisection: 2.400 GHz at 0.62484 V
# (235 MHz/V) and 2.480 GHz at 0.91174 V (268 MHz/V).
set curve {2.44e9 + 0.1e9 * tanh(($vctrl - 0.8) / 0.35) + 0.01e9 * $vctrl}
set runs 0
proc tank::measure {code vctrl divided} {
    incr ::runs
    set lo [expr $::curve]
    return [dict create lo $lo vco [expr {2.0 * $lo}] amplitude [expr {0.7 - 0.01 * $vctrl}] gate_peak [expr {1.6 - $vctrl}]]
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

test edges-known {both band edges of a known curve within 2 mV} -body {
    set runs 0
    set result [tune::edges 4]
    list [near [dict get $result v_low] 0.62484 0.002] [near [dict get $result v_high] 0.91174 0.002] \
        [expr {$runs <= 12}]
} -result {ok ok 1}

test edges-kvco {KVCO at both edges within 5%, the higher one at 2.480 GHz} -body {
    set result [tune::edges 4]
    list [near [expr {[dict get $result k_low] / 1e6}] 235 12] [near [expr {[dict get $result k_high] / 1e6}] 268 13]
} -result {ok ok}

test edges-margin {window margin is the nearer window end, and the band leans low} -body {
    set result [tune::edges 4]
    list [near [dict get $result margin] [expr {0.62484 - 0.4}] 0.002] [dict get $result lean]
} -result {ok 1}

test edges-worst-of-runs {amplitude is the smallest and gate peak the largest of the runs} -body {
    set result [tune::edges 4]
    list [near [dict get $result amplitude] [expr {0.7 - 0.016}] 1e-9] [near [dict get $result gate_peak] 1.4 1e-9]
} -result {ok ok}

test edges-lean-high {a band close to the window top leans toward a lower code} -body {
    set curve {2.34e9 + 0.1e9 * tanh(($vctrl - 0.8) / 0.35) + 0.01e9 * $vctrl}
    set result [tune::edges 4]
    set curve {2.44e9 + 0.1e9 * tanh(($vctrl - 0.8) / 0.35) + 0.01e9 * $vctrl}
    dict get $result lean
} -result -1

test edges-miss-high {a code whose LO at 0.2 V is above the band misses it and leans higher} -body {
    set curve {2.42e9 + 0.2e9 * $vctrl}
    set result [tune::edges 4]
    set curve {2.44e9 + 0.1e9 * tanh(($vctrl - 0.8) / 0.35) + 0.01e9 * $vctrl}
    list [dict get $result margin] [dict get $result lean] [dict exists $result v_low]
} -result {-1.0 1 0}

test edges-miss-low {a code whose LO at 1.6 V is below the band leans lower} -body {
    set curve {2.30e9 + 0.1e9 * $vctrl}
    set result [tune::edges 4]
    set curve {2.44e9 + 0.1e9 * tanh(($vctrl - 0.8) / 0.35) + 0.01e9 * $vctrl}
    list [dict get $result margin] [dict get $result lean]
} -result {-1.0 -1}

test edges-falling {an LO that falls with VCTRL fails} -body {
    set curve {2.30e9 + 0.2e9 * $vctrl - 0.2e9 * ($vctrl > 0.5 && $vctrl < 0.9)}
    set message [failure {tune::edges 4}]
    set curve {2.44e9 + 0.1e9 * tanh(($vctrl - 0.8) / 0.35) + 0.01e9 * $vctrl}
    string match "failed:*falls with VCTRL*" $message
} -result 1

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

tcltest::cleanupTests
