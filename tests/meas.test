# Measurement tests

package require tcltest 2.5
tcltest::configure -verbose {pass error}
namespace import tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root meas lo.tcl]
set cases [file join $root tests cases]
set pi [expr {acos(-1.0)}]

# Make a scratch folder
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base meas-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Compare a number with a tolerance
proc near {value expected tolerance} {
    if {[string is double -strict $value] && abs($value - $expected) <= $tolerance} {
        return ok
    }
    return "got $value, expected $expected within $tolerance"
}

# Compare lists of numbers
proc all_near {values expected tolerance} {
    if {[llength $values] != [llength $expected]} {
        return "got [llength $values] values ($values), expected [llength $expected]"
    }
    foreach value $values target $expected {
        set check [near $value $target $tolerance]
        if {$check ne "ok"} {
            return $check
        }
    }
    return ok
}

# Report the message of a failure
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "failed: $message"
    }
    return "passed: $message"
}

# Build a non-uniform time grid
# Steps vary between 0.4 and 1.6 times the nominal step, as in a simulator.
proc grid {stop step} {
    set count [expr {int(round($stop / $step))}]
    set times {0.0}
    for {set k 1} {$k < $count} {incr k} {
        lappend times [expr {$k * $step + 0.3 * $step * sin(1.7 * $k)}]
    }
    lappend times $stop
    return $times
}

# Sample an expression of t
proc sample {times expression} {
    set lambda [list t [list expr $expression] ::]
    lmap t $times {apply $lambda $t}
}

# Write columns in the wrdata layout
proc write_data {path names columns} {
    set channel [open $path w]
    puts $channel [join [lmap name $names {format " %-15s" $name}] ""]
    set count [llength [lindex $columns 0]]
    for {set k 0} {$k < $count} {incr k} {
        set row {}
        foreach column $columns {
            append row [format " %15.8e" [lindex $column $k]]
        }
        puts $channel $row
    }
    close $channel
}

# Ramp between two levels
proc ramp {t from to start width} {
    if {$t <= $start} {
        return $from
    }
    if {$t >= $start + $width} {
        return $to
    }
    expr {$from + ($to - $from) * ($t - $start) / $width}
}

# Square wave with linear edges
# It crosses zero rising at riseAt and falling at fallAt, modulo the period.
proc square {t period riseAt fallAt edge} {
    set half [expr {$edge / 2.0}]
    set since [expr {fmod($t - $riseAt + 100.0 * $period, $period)}]
    set highTime [expr {fmod($fallAt - $riseAt + 100.0 * $period, $period)}]
    if {$since < $half} {
        return [expr {$since / $half}]
    }
    if {$since > $period - $half} {
        return [expr {($since - $period) / $half}]
    }
    if {$since < $highTime - $half} {
        return 1.0
    }
    if {$since < $highTime + $half} {
        return [expr {($highTime - $since) / $half}]
    }
    return -1.0
}

# Run a post script in its own folder
# Returns the exit code, the figures and the standard error text.
proc run_script {name folder environment} {
    set saved {}
    foreach variable {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_CORNER GAIN_FRF_HZ GAIN_FIF_HZ
            GAIN_T0_S GAIN_T1_S LEAK_FLO_HZ LEAK_T0_S LEAK_T1_S PD_T0_S PD_T1_S} {
        if {[info exists ::env($variable)]} {
            dict set saved $variable $::env($variable)
            unset ::env($variable)
        }
    }
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_CORNER) tt
    foreach {variable value} $environment {
        set ::env($variable) $value
    }
    set outputFile [file join $folder stdout.txt]
    set errorFile [file join $folder stderr.txt]
    set script [file join $::root meas $name.tcl]
    set code 0
    if {[catch {exec [info nameofexecutable] $script > $outputFile 2> $errorFile} message options]} {
        set code -1
        lassign [dict get $options -errorcode] kind -> status
        if {$kind eq "CHILDSTATUS"} {
            set code $status
        }
    }
    foreach variable [array names ::env] {
        if {$variable in {SIGNOFF_DIR SIGNOFF_CORNER} || $variable in [dict keys $environment]} {
            unset ::env($variable)
        }
    }
    dict for {variable value} $saved {
        set ::env($variable) $value
    }

    # Parse the figures
    set figures {}
    set channel [open $outputFile r]
    foreach line [split [string trimright [read $channel] \n] \n] {
        if {[regexp {^([a-z_]+) = (\S+)$} $line -> figure value]} {
            dict set figures $figure $value
        } elseif {$line ne ""} {
            dict set figures unparsed $line
        }
    }
    close $channel
    set channel [open $errorFile r]
    set errors [read $channel]
    close $channel
    dict create code $code figures $figures errors $errors
}

# Check printed figures against expectations
# A figure expected as "none" must be absent.
proc check_figures {result expected} {
    set figures [dict get $result figures]
    foreach {name value tolerance} $expected {
        if {$value eq "none"} {
            if {[dict exists $figures $name]} {
                return "$name printed as [dict get $figures $name], none expected"
            }
            continue
        }
        if {![dict exists $figures $name]} {
            return "$name missing (code [dict get $result code]: [string trim [dict get $result errors]])"
        }
        set check [near [dict get $figures $name] $value $tolerance]
        if {$check ne "ok"} {
            return "$name: $check"
        }
    }
    if {[dict exists $figures unparsed]} {
        return "unparsed output: [dict get $figures unparsed]"
    }
    return "code [dict get $result code]"
}

# Make a folder for one case
proc case_folder {name} {
    set folder [file join $::scratch $name]
    file mkdir $folder
    return $folder
}

# Reading data
# The two case files were written by ngspice 45 wrdata from a 1 kohm, 1 pF
# low-pass driven by a 1 V, 1 GHz sine, with t = 10 v(b)/v(a) in the AC run.

test read-tran {transient data written by ngspice 45} -body {
    set data [lo::read_data [file join $cases rc_tran.dat] time {va vb}]
    list [llength [dict get $data time]] [near [lindex [dict get $data va] 1] 6.28318489e-04 1e-15] \
        [near [lindex [dict get $data time] end] 1e-9 1e-24] [lsort [dict keys $data]]
} -result {59 ok ok {time va vb}}

test read-complex {complex AC vector written as two columns} -body {
    set data [lo::read_data [file join $cases rc_loop.dat] frequency {t.re t.im}]
    list [lindex [dict get $data t.re] 0] [lindex [dict get $data t.im] 0] \
        [llength [dict get $data frequency]]
} -result {9.99960523 -0.0628293727 51}

test read-missing-file {a missing file fails} -body {
    failure {lo::read_data [file join $scratch absent.dat] time {va}}
} -match glob -result {failed: cannot read *absent.dat}

test read-missing-column {a missing column fails} -body {
    failure {lo::read_data [file join $cases rc_tran.dat] time {va vc}}
} -match glob -result {failed: *no column vc*}

test read-real-as-complex {a real vector read as complex fails} -body {
    failure {lo::read_data [file join $cases rc_tran.dat] time {va.re}}
} -match glob -result {failed: *no column va.re*}

test read-wrong-scale {an AC file read as a transient fails} -body {
    failure {lo::read_data [file join $cases rc_loop.dat] time {t.re}}
} -match glob -result {failed: *'time' expected}

# Write small files with one fault each
set good " time            a               b\n 0.0e+00 1.0 2.0\n 1.0e-09 1.5 2.5\n 2.0e-09 1.0 2.0\n"
foreach {label text} [list \
        garbled [string map {"1.5 2.5" "1.5 x2.5"} $good] \
        short [string map {"1.5 2.5" "1.5"} $good] \
        nan [string map {"1.5 2.5" "nan 2.5"} $good] \
        overflow [string map {"1.5 2.5" "1.5e+400 2.5"} $good] \
        backwards [string map {"2.0e-09" "0.5e-09"} $good] \
        headerless [string map {" time            a               b\n" ""} $good] \
        tripled [string map {" b\n" " a a\n"} $good] \
        rowless [lindex [split $good \n] 0] \
        empty ""] {
    set channel [open [file join $scratch $label.dat] w]
    puts -nonewline $channel $text
    close $channel
}

foreach {label pattern} {
    garbled {*line 3: cannot parse*}
    short {*line 3: 2 fields, 3 expected}
    nan {*line 3: cannot parse*}
    overflow {*line 3: cannot parse*}
    backwards {*time falls at data row 3}
    headerless {*first column is '0.0e+00', 'time' expected}
    tripled {*column a appears more than twice or apart}
    rowless {*holds 0 rows, 2 or more expected}
    empty {*is empty}
} {
    test read-$label "a $label file fails" -body {
        failure {lo::read_data [file join $scratch $label.dat] time {a b}}
    } -match glob -result "failed: $pattern"
}

test read-clean {a clean small file reads exactly} -body {
    set channel [open [file join $scratch clean.dat] w]
    puts -nonewline $channel $good
    close $channel
    set data [lo::read_data [file join $scratch clean.dat] time {b a}]
    list [all_near [dict get $data time] {0 1e-9 2e-9} 1e-24] [dict get $data a] [dict get $data b]
} -result {ok {1.0 1.5 1.0} {2.0 2.5 2.0}}

# Crossings and frequency

set times [grid 5e-9 5e-12]
set sine [sample $times {0.3 + sin(2.0 * $::pi * 1e9 * $t)}]

test edges-rise {rising crossings of a 1 GHz sine at its offset} -body {
    all_near [lo::rises $times $sine 0.3] {1e-9 2e-9 3e-9 4e-9} 1e-13
} -result ok

test edges-fall {falling crossings are half a period later} -body {
    all_near [lo::falls $times $sine 0.3] {0.5e-9 1.5e-9 2.5e-9 3.5e-9 4.5e-9} 1e-13
} -result ok

test edges-level {crossings of a level above the offset} -body {
    # sin = 0.5 at 30 and 150 degrees
    list [all_near [lrange [lo::rises $times $sine 0.8] 0 1] {0.08333333e-9 1.08333333e-9} 1e-13] \
        [all_near [lrange [lo::falls $times $sine 0.8] 0 1] {0.41666667e-9 1.41666667e-9} 1e-13]
} -result {ok ok}

test edges-hysteresis {ringing near the level gives one edge with hysteresis} -body {
    set ringing [sample $times {sin(2.0 * $::pi * 1e9 * $t) + 0.05 * sin(2.0 * $::pi * 40e9 * $t)}]
    set plain [llength [lo::rises $times $ringing 0.0]]
    set damped [lo::rises $times $ringing 0.0 0.2]
    list [expr {$plain > 4}] [llength $damped] \
        [all_near $damped {1e-9 2e-9 3e-9 4e-9} 5e-12]
} -result {1 4 ok}

test frequency-one {frequency of a 1 GHz sine} -body {
    near [lo::frequency $times $sine 0.2e-9 4.8e-9 0.3] 1e9 1e5
} -result ok

test frequency-half {frequency of a 0.5 GHz sine} -body {
    set slow [sample $times {sin(2.0 * $::pi * 0.5e9 * $t)}]
    near [lo::frequency $times $slow 0.1e-9 4.9e-9] 0.5e9 1e5
} -result ok

test frequency-few-edges {a window with one edge fails} -body {
    failure {lo::frequency $times $sine 0.6e-9 1.4e-9 0.3}
} -match glob -result {failed: 1 rising crossings*}

test window-outside {a window beyond the data fails} -body {
    failure {lo::frequency $times $sine 1e-9 6e-9}
} -match glob -result {failed: window * outside the data*}

# Quadrature phase

set loTimes [grid 8e-9 4e-12]

# Make I and Q with Q lagging
proc quadrature_pair {times lag} {
    list [sample $times {sin(2.0 * $::pi * 1e9 * $t)}] \
        [sample $times "sin(2.0 * \$::pi * 1e9 * \$t - $lag * \$::pi / 180.0)"]
}

test phase-lag-90 {Q lagging by 90 degrees} -body {
    lassign [quadrature_pair $loTimes 90] first second
    set phase [lo::mean_phase [lo::cycles $loTimes $first $second 0.1]]
    list [near $phase 90 0.01] [near [lo::phase_error $phase] 0 0.01]
} -result {ok ok}

test phase-lag-80 {Q lagging by 80 degrees is 10 degrees short} -body {
    lassign [quadrature_pair $loTimes 80] first second
    set phase [lo::mean_phase [lo::cycles $loTimes $first $second 0.1]]
    list [near $phase 80 0.01] [near [lo::phase_error $phase] 10 0.01]
} -result {ok ok}

test phase-lag-100 {Q lagging by 100 degrees is 10 degrees long} -body {
    lassign [quadrature_pair $loTimes 100] first second
    set phase [lo::mean_phase [lo::cycles $loTimes $first $second 0.1]]
    list [near $phase 100 0.01] [near [lo::phase_error $phase] 10 0.01]
} -result {ok ok}

test phase-lead-90 {Q leading by 90 degrees is a 180 degree error} -body {
    lassign [quadrature_pair $loTimes -90] first second
    set phase [lo::mean_phase [lo::cycles $loTimes $first $second 0.1]]
    list [near $phase 270 0.01] [near [lo::phase_error $phase] 180 0.01]
} -result {ok ok}

test phase-cycles {every whole cycle of an 8 ns run is found} -body {
    lassign [quadrature_pair $loTimes 90] first second
    set cycles [lo::cycles $loTimes $first $second 0.1]
    list [llength $cycles] [near [dict get [lindex $cycles 0] start] 1e-9 1e-13] \
        [near [dict get [lindex $cycles end] end] 7e-9 1e-13]
} -result {6 ok ok}

test phase-duty {a late falling edge of I is seen through the falling phase} -body {
    # I falls at 55% of the period, so the falling-edge phase is 72 degrees
    set first [lmap t $loTimes {square $t 1e-9 0.0 0.55e-9 40e-12}]
    set second [lmap t $loTimes {square $t 1e-9 0.25e-9 0.75e-9 40e-12}]
    set cycles [lo::cycles $loTimes $first $second 0.1]
    set cycle [lindex $cycles 2]
    list [near [dict get $cycle rise] 90 0.01] [near [dict get $cycle fall] 72 0.01] \
        [near [lo::phase_error [lo::mean_phase $cycles]] 9 0.01]
} -result {ok ok ok}

test phase-missing-q {a Q that never switches fails} -body {
    lassign [quadrature_pair $loTimes 90] first second
    set flat [lmap value $second {expr {0.01}}]
    failure {lo::mean_phase [lo::cycles $loTimes $first $flat 0.1]}
} -match glob -result {failed: no quadrature edge*}

test phase-wrap {angles wrap into -180 to 180} -body {
    list [lo::wrap 190.0] [lo::wrap -190.0] [lo::wrap 90.0]
} -result {-170.0 170.0 90.0}

# Swing and averages

test swing-window {swing over a window ignores a spike outside it} -body {
    set wave [sample $times {0.9 + 0.8 * sin(2.0 * $::pi * 1e9 * $t) + ($t > 4.5e-9 ? 3.0 : 0.0)}]
    list [near [lo::swing $times $wave 1e-9 4e-9] 1.6 2e-3] \
        [all_near [lo::extremes $times $wave 1e-9 4e-9] {0.1 1.7} 1e-3]
} -result {ok ok}

test average-ramp {mean of a ramp is exact} -body {
    set line [sample $times {1.0 + 2.0 * $t / 1e-9}]
    near [lo::average $times $line 1e-9 3e-9] 5.0 1e-9
} -result ok

test average-sine {mean of a sine over whole periods is its offset} -body {
    near [lo::average $times $sine 1e-9 4e-9] 0.3 1e-4
} -result ok

# Single-bin DFT and power

set toneTimes [grid 160e-9 10e-12]
set mixed [sample $toneTimes {0.2 + 0.3 * cos(2.0 * $::pi * 10e6 * $t + $::pi / 6.0)
    + sin(2.0 * $::pi * 2.45e9 * $t)}]

test tone-if {amplitude and phase of a 10 MHz tone beside a 2.45 GHz one} -body {
    lassign [lo::tone $toneTimes $mixed 10e6 50e-9 150e-9] amplitude phase
    list [near $amplitude 0.3 1e-4] [near $phase 30 0.05]
} -result {ok ok}

test tone-rf {amplitude and phase of the 2.45 GHz tone} -body {
    lassign [lo::tone $toneTimes $mixed 2.45e9 50e-9 150e-9] amplitude phase
    list [near $amplitude 1.0 2e-3] [near $phase -90 0.2]
} -result {ok ok}

test tone-fraction {a window that is not a whole number of periods fails} -body {
    failure {lo::tone $toneTimes $mixed 10e6 50e-9 145e-9}
} -match glob -result {failed: *a whole number expected}

test tone-coarse {a grid too coarse for the tone fails} -body {
    failure {lo::tone $toneTimes $mixed 5e9 50e-9 150e-9}
} -match glob -result {failed: time step * too coarse*}

test dbm-values {dBm of known amplitudes into 50 ohm} -body {
    list [near [lo::dbm 1.0 50] 10.0 1e-9] [near [lo::dbm [expr {sqrt(0.1)}] 50] 0.0 1e-9] \
        [near [lo::dbm 0.5 50] 3.9794 1e-4]
} -result {ok ok ok}

test dbm-zero {zero amplitude fails} -body {
    failure {lo::dbm 0.0 50}
} -match glob -result {failed: *no value in dBm}

# Loop gain

set loopFrequencies {}
for {set k 0} {$k <= 100} {incr k} {
    lappend loopFrequencies [expr {10.0 ** (6.0 + $k / 20.0)}]
}

# Evaluate a loop gain at each frequency
proc loop_gain {frequencies expression} {
    set real {}
    set imaginary {}
    foreach f $frequencies {
        set value [apply [list f $expression ::] $f]
        lappend real [lindex $value 0]
        lappend imaginary [lindex $value 1]
    }
    list $real $imaginary
}

# Divide a gain by (1 + jf/pole)
proc pole {gain f corner} {
    lassign $gain a b
    set x [expr {$f / $corner}]
    set d [expr {1.0 + $x * $x}]
    list [expr {($a + $b * $x) / $d}] [expr {($b - $a * $x) / $d}]
}

test loop-one-pole {one pole with a gain of 10} -body {
    lassign [loop_gain $loopFrequencies {pole {10.0 0.0} $f 1e8}] real imaginary
    set margin [lo::loop_margin $loopFrequencies $real $imaginary]
    list [near [dict get $margin pm_deg] 95.739 0.05] \
        [near [dict get $margin ugf_hz] 0.994987e9 0.005e9] \
        [near [dict get $margin dc_gain_db] 20.0 1e-3]
} -result {ok ok ok}

test loop-two-poles {two poles with a gain of 100} -body {
    lassign [loop_gain $loopFrequencies {pole [pole {100.0 0.0} $f 1e6] $f 1e8}] real imaginary
    set margin [lo::loop_margin $loopFrequencies $real $imaginary]
    # Solve (1 + u/p1^2)(1 + u/p2^2) = A^2 for u = f^2
    set a [expr {1.0 / (1e12 * 1e16)}]
    set b [expr {1.0 / 1e12 + 1.0 / 1e16}]
    set c [expr {1.0 - 1e4}]
    set unity [expr {sqrt((-$b + sqrt($b * $b - 4.0 * $a * $c)) / (2.0 * $a))}]
    set expected [expr {180.0 - (atan($unity / 1e6) + atan($unity / 1e8)) * 180.0 / $::pi}]
    list [near [dict get $margin pm_deg] $expected 0.2] \
        [near [dict get $margin ugf_hz] $unity [expr {0.01 * $unity}]] \
        [expr {$expected > 40 && $expected < 60}]
} -result {ok ok 1}

test loop-three-poles {three poles past -180 degrees give a negative margin} -body {
    lassign [loop_gain $loopFrequencies {pole [pole [pole {100.0 0.0} $f 1e7] $f 1e7] $f 1e7}] real imaginary
    set margin [lo::loop_margin $loopFrequencies $real $imaginary]
    # |T| = 1 where 1 + x^2 = 100^(2/3)
    set x [expr {sqrt(100.0 ** (2.0 / 3.0) - 1.0)}]
    list [near [dict get $margin pm_deg] [expr {180.0 - 3.0 * atan($x) * 180.0 / $::pi}] 0.3] \
        [near [dict get $margin ugf_hz] [expr {$x * 1e7}] [expr {0.01 * $x * 1e7}]]
} -result {ok ok}

test loop-ngspice {one pole from an ngspice AC run} -body {
    set data [lo::read_data [file join $cases rc_loop.dat] frequency {t.re t.im}]
    set margin [lo::loop_margin [dict get $data frequency] [dict get $data t.re] [dict get $data t.im]]
    list [near [dict get $margin pm_deg] 95.739 0.2] \
        [near [dict get $margin ugf_hz] 1.58359e9 0.01e9]
} -result {ok ok}

test loop-inverted {a loop gain of the wrong sign fails} -body {
    lassign [loop_gain $loopFrequencies {pole {-10.0 0.0} $f 1e8}] real imaginary
    failure {lo::loop_margin $loopFrequencies $real $imaginary}
} -match glob -result {failed: *near 0 expected for negative feedback}

test loop-no-crossing {a loop gain below 1 fails} -body {
    lassign [loop_gain $loopFrequencies {pole {0.5 0.0} $f 1e8}] real imaginary
    failure {lo::loop_margin $loopFrequencies $real $imaginary}
} -match glob -result {failed: *never crosses 1}

test loop-no-rolloff {a loop gain still above 1 at the top fails} -body {
    lassign [loop_gain $loopFrequencies {pole {1e4 0.0} $f 1e8}] real imaginary
    failure {lo::loop_margin $loopFrequencies $real $imaginary}
} -match glob -result {failed: *still * at the highest frequency}

# Interpolate a table of x, y pairs
proc piecewise {x points} {
    foreach {x0 y0} [lrange $points 0 end-2] {x1 y1} [lrange $points 2 end] {
        if {$x >= $x0 && $x <= $x1} {
            return [expr {$y0 + ($y1 - $y0) * ($x - $x0) / ($x1 - $x0)}]
        }
    }
}

# Build a loop gain that falls through 1 twice
# Magnitude and phase are piecewise linear in log frequency, with both
# crossings on grid points.
proc double_crossing {firstPhase secondPhase} {
    set frequencies {}
    set real {}
    set imaginary {}
    for {set k 0} {$k <= 200} {incr k} {
        set x [expr {6.0 + $k / 40.0}]
        set db [piecewise $x {6 20 8 -5 8.5 5 9.5 -20 11 -40}]
        set phase [piecewise $x [list 6 0 7.6 $firstPhase 8.7 $secondPhase 11 -170]]
        set magnitude [expr {10.0 ** ($db / 20.0)}]
        lappend frequencies [expr {10.0 ** $x}]
        lappend real [expr {$magnitude * cos($phase * $::pi / 180.0)}]
        lappend imaginary [expr {$magnitude * sin($phase * $::pi / 180.0)}]
    }
    list $frequencies $real $imaginary
}

test loop-worst-last {the worse of two crossings, placed last} -body {
    set margin [lo::loop_margin {*}[double_crossing -100 -150]]
    list [near [dict get $margin pm_deg] 30 0.01] \
        [near [dict get $margin ugf_hz] [expr {10.0 ** 8.7}] 1e5]
} -result {ok ok}

test loop-worst-first {the worse of two crossings, placed first} -body {
    set margin [lo::loop_margin {*}[double_crossing -150 -100]]
    list [near [dict get $margin pm_deg] 30 0.01] \
        [near [dict get $margin ugf_hz] [expr {10.0 ** 7.6}] 1e3]
} -result {ok ok}

# Division check

test half-exact {an LO at exactly half the VCO is half} -body {
    lo::is_half 4.9e9 2.45e9 0.001
} -result 1

test half-inside {an LO 0.08% above and below half is half at 0.1%} -body {
    list [lo::is_half 4.9e9 [expr {2.45e9 * 1.0008}] 0.001] \
        [lo::is_half 4.9e9 [expr {2.45e9 * 0.9992}] 0.001]
} -result {1 1}

test half-outside {an LO 0.12% above and below half is not half at 0.1%} -body {
    list [lo::is_half 4.9e9 [expr {2.45e9 * 1.0012}] 0.001] \
        [lo::is_half 4.9e9 [expr {2.45e9 * 0.9988}] 0.001]
} -result {0 0}

test half-miscount {a divider that does not divide or runs free is not half} -body {
    list [lo::is_half 4.9e9 4.9e9 0.001] [lo::is_half 4.9e9 2.2e9 0.001] \
        [lo::is_half 4.9e9 1.225e9 0.001]
} -result {0 0 0}

test half-swapped {the VCO passed as the divided frequency is not half} -body {
    lo::is_half 2.45e9 4.9e9 0.001
} -result 0

test half-garbled {a garbled or zero frequency fails} -body {
    list [failure {lo::is_half 0.0 2.45e9 0.001}] [failure {lo::is_half 4.9e9 x 0.001}]
} -match glob -result {{failed: *not a positive number} {failed: *not a number}}

# Wake script

# Write a wake run
# PD falls at 5 ns and LO_READY rises at 25 ns. The driver outputs are at the
# given share of full swing until 40.05 ns and at full swing after it. The
# supply current steps from 12 to 10 mA at 40 ns. The gated rails sit at
# their given levels in mV until 5.5 ns and ramp to 1.8 V after it. The
# quad gates peak at 1.2 V unless a spike lifts one of them at 42 ns. LO_READY
# can dip at 3 ns (before PD falls) or at 15 ns, and a spike can dip it at 42 ns. IBIAS
# sits at 1.8 V until 4 ns and at the pin level after it. DIV_RST
# falls at 20.05 ns, where the tail current, ramping from 0 at 0 ns to 2 mA at
# 30 ns, is at 66.83% of its final value. VB is at vb_early V until 40 ns and
# at 0.5 V after it.
proc wake_case {name args} {
    set options [dict merge {lo 2.5e9 vco 5e9 lag 84 li 0.8 lib 0.85 lq 0.85 lqb 0.85
        tank_early 1.0 vddv 20 vddd 30 vddb 10 vb_early 0.5 pin 1.0 spike {} early_dip {} before_dip {} drop {} corrupt 0} $args]
    dict with options {}
    set folder [case_folder $name]
    set times [grid 60e-9 6e-12]
    set theta "2.0 * \$::pi * $lo * \$t"
    set lagged "($theta - $lag * \$::pi / 180.0)"
    set shape {tanh(4.0 * sin(%s)) / tanh(4.0)}
    set columns [dict create \
        time $times \
        pd [lmap t $times {ramp $t 1.8 0.0 4.95e-9 0.1e-9}] \
        ready [lmap t $times {ramp $t 0.0 1.8 24.95e-9 0.1e-9}] \
        rst [lmap t $times {ramp $t 1.8 0.0 20e-9 0.1e-9}] \
        li [sample $times "0.9 + 0.9 * (\$t < 40.05e-9 ? $li : 1.0) * [format $shape $theta]"] \
        lib [sample $times "0.9 - 0.9 * (\$t < 40.05e-9 ? $lib : 1.0) * [format $shape $theta]"] \
        lq [sample $times "0.9 + 0.9 * (\$t < 40.05e-9 ? $lq : 1.0) * [format $shape $lagged]"] \
        lqb [sample $times "0.9 - 0.9 * (\$t < 40.05e-9 ? $lqb : 1.0) * [format $shape $lagged]"] \
        gi [sample $times "0.5 + 0.7 * sin($theta)"] \
        gib [sample $times "0.5 - 0.7 * sin($theta)"] \
        gq [sample $times "0.5 + 0.7 * sin($lagged)"] \
        gqb [sample $times "0.5 - 0.7 * sin($lagged)"] \
        tp [sample $times "1.2 + 0.5 * (\$t < 40e-9 ? $tank_early : 1.0) * sin(2.0 * \$::pi * $vco * \$t)"] \
        tn [sample $times "1.2 - 0.5 * (\$t < 40e-9 ? $tank_early : 1.0) * sin(2.0 * \$::pi * $vco * \$t)"] \
        idd [sample $times "(\$t < 25e-9 ? 1e-3 : \$t < 40e-9 ? 12e-3 : 10e-3) + 1e-3 * sin(2.0 * \$::pi * $vco * \$t)"] \
        vb [sample $times "\$t < 40e-9 ? $vb_early : 0.5"] \
        vddv [lmap t $times {ramp $t [expr {$vddv * 1e-3}] 1.8 5.5e-9 1e-9}] \
        vddd [lmap t $times {ramp $t [expr {$vddd * 1e-3}] 1.8 5.5e-9 1e-9}] \
        vddb [lmap t $times {ramp $t [expr {$vddb * 1e-3}] 1.8 5.5e-9 1e-9}] \
        itail [sample $times "2e-3 * min(\$t / 30e-9, 1.0)"] \
        ibias [sample $times "\$t < 4e-9 ? 1.8 : $pin"] \
        rsti [lmap t $times {ramp $t 0.0 1.8 5e-9 0.1e-9}]]
    foreach {gate peak} $spike {
        dict set columns $gate [lmap t $times v [dict get $columns $gate] {
            expr {abs($t - 42e-9) < 0.05e-9 ? $peak : $v}
        }]
    }
    foreach {dip at} [list $early_dip 15e-9 $before_dip 3e-9] {
        if {$dip ne ""} {
            dict set columns ready [lmap t $times v [dict get $columns ready] {
                expr {abs($t - $at) < 0.05e-9 ? $dip : $v}
            }]
        }
    }
    set columns [dict remove $columns {*}$drop]
    set path [file join $folder wake.dat]
    write_data $path [dict keys $columns] [dict values $columns]
    if {$corrupt} {
        set channel [open $path r]
        set lines [split [read $channel] \n]
        close $channel
        lset lines 500 [string map {e- x-} [lindex $lines 500]]
        set channel [open $path w]
        puts -nonewline $channel [join $lines \n]
        close $channel
    }
    return $folder
}

set wakeFigures {vco_ok 1 0 vco_amp_v 1.0 0.01 f_vco_ghz 5.0 0.001 f_lo_ghz 2.5 0.001
    ready_ns 20.0 0.001 swing_pct 80.0 0.1 quad_err_deg 6.0 0.02 awake_ns 35.0 0.01
    idd_ma 10.0 0.01 vb_v 0.5 1e-6 rails_pd_mv 30.0 0.01 tail_rst_pct 66.83 0.05
    vb_err_mv 0.0 1e-3 gate_peak_v 1.2 1e-3 rsti_peak_v 1.8 1e-6 ibias_headroom_mv 800.0 0.01
    ready_low_mv 0.0 1e-6}

test wake-li-smallest {wake figures with I the smallest swing} -body {
    check_figures [run_script wake [wake_case wake-li] {SIGNOFF_VDD 1.8}] $wakeFigures
} -result {code 0}

test wake-lqb-smallest {wake figures with Qb the smallest swing} -body {
    check_figures [run_script wake [wake_case wake-lqb li 0.85 lqb 0.8] {SIGNOFF_VDD 1.8}] $wakeFigures
} -result {code 0}

test wake-good-early {an LO good before LO_READY is awake at LO_READY} -body {
    check_figures [run_script wake [wake_case wake-early li 1 lib 1 lq 1 lqb 1] {SIGNOFF_VDD 1.8}] \
        {swing_pct 100.0 0.5 awake_ns 20.0 0.001 ready_ns 20.0 0.001}
} -result {code 0}

test wake-never-good {a 12 degree error gives no awake time} -body {
    check_figures [run_script wake [wake_case wake-never lag 78] {SIGNOFF_VDD 1.8}] \
        {vco_ok 1 0 quad_err_deg 12.0 0.02 awake_ns none 0 ready_ns 20.0 0.001}
} -result {code 0}

test wake-vco-ratio {an LO at 0.45 of the tank frequency fails the VCO check} -body {
    check_figures [run_script wake [wake_case wake-ratio lo 2.25e9] {SIGNOFF_VDD 1.8}] \
        {vco_ok 0 0 f_vco_ghz 5.0 0.001 f_lo_ghz 2.25 0.001 vco_amp_v 1.0 0.01 ready_ns 20.0 0.001
         swing_pct none 0 quad_err_deg none 0 awake_ns none 0}
} -result {code 0}

test wake-vco-growing {a tank at half its final amplitude fails the VCO check} -body {
    check_figures [run_script wake [wake_case wake-growing tank_early 0.5] {SIGNOFF_VDD 1.8}] \
        {vco_ok 0 0 vco_amp_v 0.5 0.01 f_lo_ghz 2.5 0.001 swing_pct none 0 awake_ns none 0}
} -result {code 0}

test wake-rail-first {the highest rail before PD falls, placed first} -body {
    check_figures [run_script wake [wake_case wake-rail-v vddv 40 vddd 10 vddb 25] {SIGNOFF_VDD 1.8}] \
        {rails_pd_mv 40.0 0.01}
} -result {code 0}

test wake-rail-last {the highest rail before PD falls, placed last} -body {
    check_figures [run_script wake [wake_case wake-rail-b vddv 25 vddd 10 vddb 40] {SIGNOFF_VDD 1.8}] \
        {rails_pd_mv 40.0 0.01}
} -result {code 0}

test wake-vb-low {VB 20 mV below its final value at LO_READY} -body {
    check_figures [run_script wake [wake_case wake-vb-low vb_early 0.48] {SIGNOFF_VDD 1.8}] \
        {vb_err_mv -20.0 0.01 vb_v 0.48 1e-6}
} -result {code 0}

test wake-vb-high {VB 20 mV above its final value at LO_READY} -body {
    check_figures [run_script wake [wake_case wake-vb-high vb_early 0.52] {SIGNOFF_VDD 1.8}] \
        {vb_err_mv 20.0 0.01}
} -result {code 0}

test wake-ready-dip {an LO_READY dip below VSS after PD release} -body {
    check_figures [run_script wake [wake_case wake-ready-dip spike {ready -0.2}] {SIGNOFF_VDD 1.8}] \
        {ready_low_mv -200.0 1e-6 ready_ns 20.0 0.001}
} -result {code 0}

test wake-ready-dip-deepest {the deeper of two LO_READY dips, the later one deeper} -body {
    check_figures [run_script wake [wake_case wake-ready-two spike {ready -0.3} early_dip -0.1] {SIGNOFF_VDD 1.8}] \
        {ready_low_mv -300.0 1e-6}
} -result {code 0}

test wake-ready-dip-early {the deeper of two LO_READY dips, the earlier one deeper} -body {
    check_figures [run_script wake [wake_case wake-ready-early spike {ready -0.1} early_dip -0.3] {SIGNOFF_VDD 1.8}] \
        {ready_low_mv -300.0 1e-6}
} -result {code 0}

test wake-ready-dip-before-release {an LO_READY dip before PD falls is not counted} -body {
    check_figures [run_script wake [wake_case wake-ready-before before_dip -0.5] {SIGNOFF_VDD 1.8}] \
        {ready_low_mv 0.0 1e-6}
} -result {code 0}

test wake-gate-first {the highest quad gate, a spike on I} -body {
    check_figures [run_script wake [wake_case wake-gate-i spike {gi 2.1 gqb 1.5}] {SIGNOFF_VDD 1.8}] \
        {gate_peak_v 2.1 1e-6}
} -result {code 0}

test wake-gate-last {the highest quad gate, a spike on Qb} -body {
    check_figures [run_script wake [wake_case wake-gate-qb spike {gi 1.5 gqb 2.1}] {SIGNOFF_VDD 1.8}] \
        {gate_peak_v 2.1 1e-6}
} -result {code 0}

test wake-pin-headroom {IBIAS at 1.3 V leaves 500 mV to VDD} -body {
    check_figures [run_script wake [wake_case wake-pin pin 1.3] {SIGNOFF_VDD 1.8}] \
        {ibias_headroom_mv 500.0 0.01}
} -result {code 0}

test wake-no-tail {a wake run without the tail current fails and prints nothing} -body {
    set result [run_script wake [wake_case wake-notail drop itail] {SIGNOFF_VDD 1.8}]
    list [dict get $result code] [dict size [dict get $result figures]]
} -result {1 0}

test wake-missing-column {a wake run without vb fails and prints nothing} -body {
    set result [run_script wake [wake_case wake-novb drop vb] {SIGNOFF_VDD 1.8}]
    list [dict get $result code] [dict get $result figures] [string match {*no column vb*} [dict get $result errors]]
} -result {1 {} 1}

test wake-garbled {a garbled wake line fails and prints nothing} -body {
    set result [run_script wake [wake_case wake-garbled corrupt 1] {SIGNOFF_VDD 1.8}]
    list [dict get $result code] [dict get $result figures] [string match {*cannot parse*} [dict get $result errors]]
} -result {1 {} 1}

test wake-missing-file {a missing wake file fails} -body {
    set result [run_script wake [case_folder wake-empty] {SIGNOFF_VDD 1.8}]
    list [dict get $result code] [dict get $result figures]
} -result {1 {}}

test wake-missing-supply {a run without SIGNOFF_VDD fails} -body {
    set result [run_script wake [file join $scratch wake-li] {}]
    list [dict get $result code] [dict get $result figures] [string match {*SIGNOFF_VDD*} [dict get $result errors]]
} -result {1 {} 1}

# Other post scripts

# Write a quadrature run whose Q lags by the given angle after 10 ns
# A spike lifts one gate at 1 ns, inside the first LO cycles.
proc quad_case {name lag {stop 20e-9} {spike {}}} {
    set folder [case_folder $name]
    set times [grid $stop 8e-12]
    set theta {2.0 * $::pi * 2.44e9 * $t}
    set lagged "($theta - (\$t < 10e-9 ? 60.0 : $lag) * \$::pi / 180.0)"
    set columns [dict create time $times \
        gi [sample $times "0.52 + 0.7 * sin($theta)"] gib [sample $times "0.52 - 0.7 * sin($theta)"] \
        gq [sample $times "0.52 + 0.7 * sin($lagged)"] gqb [sample $times "0.52 - 0.7 * sin($lagged)"] \
        vb [lmap t $times {expr {0.5}}]]
    foreach {gate peak} $spike {
        dict set columns $gate [lmap t $times v [dict get $columns $gate] {
            expr {abs($t - 1e-9) < 0.02e-9 ? $peak : $v}
        }]
    }
    write_data [file join $folder quad.dat] [dict keys $columns] [dict values $columns]
    return $folder
}

test quad-script {quadrature error over the last 16 cycles and gate bias} -body {
    check_figures [run_script quad [quad_case quad 87.0] {SIGNOFF_VDD 1.8}] \
        {err_deg 3.0 0.02 skew_deg -3.0 0.02 gate_dc_minus_vb_mv 20.0 0.01 gate_peak_v 1.22 0.002}
} -result {code 0}

test quad-gate-peak-first {the highest quad gate, a spike on I with a lower one on Qb} -body {
    check_figures [run_script quad [quad_case quad-peak-i 87.0 20e-9 {gi 1.9 gqb 1.6}] {SIGNOFF_VDD 1.8}] \
        {gate_peak_v 1.9 1e-6 err_deg 3.0 0.02}
} -result {code 0}

test quad-gate-peak-last {the highest quad gate, a spike on Qb with a lower one on I} -body {
    check_figures [run_script quad [quad_case quad-peak-qb 87.0 20e-9 {gi 1.6 gqb 1.9}] {SIGNOFF_VDD 1.8}] \
        {gate_peak_v 1.9 1e-6}
} -result {code 0}

# The run ends 0.06 ns after the 48th rising edge of I, before the last Q
# falling edge of that cycle.
test quad-script-leading {a Q leading by 90 degrees is a 180 degree error} -body {
    check_figures [run_script quad [quad_case quad-lead 270.0 19.73e-9] {SIGNOFF_VDD 1.8}] \
        {err_deg 180.0 0.02}
} -result {code 0}

test quad-script-late {a Q lagging by 93 degrees has a positive skew} -body {
    check_figures [run_script quad [quad_case quad-late 93.0] {SIGNOFF_VDD 1.8}] \
        {err_deg 3.0 0.02 skew_deg 3.0 0.02}
} -result {code 0}

# Write a conversion run with given I and Q amplitudes
proc gain_case {name inphase quadrature} {
    set folder [case_folder $name]
    set times [grid 160e-9 10e-12]
    set rf {0.05 * sin(2.0 * $::pi * 2.45e9 * $t)}
    set feed {0.005 * sin(2.0 * $::pi * 2.44e9 * $t)}
    write_data [file join $folder gain.dat] {time rfp rfn ip in qp qn} [list $times \
        [sample $times "0.6 + $rf"] [sample $times "0.6 - $rf"] \
        [sample $times "0.9 + [expr {$inphase / 2}] * cos(2.0 * \$::pi * 10e6 * \$t) + $feed"] \
        [sample $times "0.9 - [expr {$inphase / 2}] * cos(2.0 * \$::pi * 10e6 * \$t)"] \
        [sample $times "0.9 + [expr {$quadrature / 2}] * sin(2.0 * \$::pi * 10e6 * \$t) + $feed"] \
        [sample $times "0.9 - [expr {$quadrature / 2}] * sin(2.0 * \$::pi * 10e6 * \$t)"]]
    return $folder
}
set gainEnvironment {SIGNOFF_VDD 1.8 GAIN_FRF_HZ 2.45e9 GAIN_FIF_HZ 10e6 GAIN_T0_S 50e-9 GAIN_T1_S 150e-9}

test gain-q-lower {conversion gain with Q the lower} -body {
    check_figures [run_script gain [gain_case gain-q 0.06 0.055] $gainEnvironment] \
        {conv_i_db -4.4370 0.01 conv_q_db -5.1927 0.01 conv_db -5.1927 0.01 iq_mismatch_db 0.7557 0.005}
} -result {code 0}

test gain-i-lower {conversion gain with I the lower} -body {
    check_figures [run_script gain [gain_case gain-i 0.055 0.06] $gainEnvironment] \
        {conv_i_db -5.1927 0.01 conv_q_db -4.4370 0.01 conv_db -5.1927 0.01 iq_mismatch_db 0.7557 0.005}
} -result {code 0}

test gain-missing-window {a gain run without its window fails} -body {
    set result [run_script gain [file join $scratch gain-q] [dict remove $gainEnvironment GAIN_T1_S]]
    list [dict get $result code] [dict get $result figures] [string match {*GAIN_T1_S*} [dict get $result errors]]
} -result {1 {} 1}

test leak-script {LO power at the RF port, harmonic rejected} -body {
    set folder [case_folder leak]
    set times [grid 70e-9 8e-12]
    write_data [file join $folder leak.dat] {time rfp rfn} [list $times \
        [sample $times {1e-3 * sin(2.0 * $::pi * 2.44e9 * $t) + 5e-3 * sin(4.0 * $::pi * 2.44e9 * $t)}] \
        [sample $times {2e-3 * sin(2.0 * $::pi * 2.44e9 * $t + $::pi / 6.0)}]]
    check_figures [run_script leak $folder {SIGNOFF_VDD 1.8 LEAK_FLO_HZ 2.44e9 LEAK_T0_S 10e-9 LEAK_T1_S 60e-9}] \
        {lo_rf_dbm -43.0103 0.01}
} -result {code 0}

test pd-script {power-down current over its window} -body {
    set folder [case_folder pd]
    set times [grid 200e-9 0.5e-9]
    write_data [file join $folder pd.dat] {time idd ibias iseq} [list $times \
        [sample $times {2e-6 + 0.5e-6 * sin(2.0 * $::pi * 32e6 * $t) + ($t < 20e-9 ? 1e-3 : 0.0)}] \
        [lmap t $times {expr {0.3e-6}}] \
        [sample $times {0.4e-6 + 0.1e-6 * cos(2.0 * $::pi * 32e6 * $t)}]]
    check_figures [run_script pd $folder {SIGNOFF_VDD 1.98 PD_T0_S 31.25e-9 PD_T1_S 156.25e-9}] \
        {ipd_ua 2.3 0.001 idd_ua 2.0 0.001 ibias_ua 0.3 1e-6 seq_ua 0.4 0.001}
} -result {code 0}

test loop-script {loop script on an ngspice AC run} -body {
    set folder [case_folder loop]
    file copy -force [file join $cases rc_loop.dat] [file join $folder loop.dat]
    check_figures [run_script loop $folder {SIGNOFF_VDD 1.8}] \
        {pm_deg 95.739 0.2 ugf_ghz 1.5836 0.01 dc_gain_db 20.0 0.001}
} -result {code 0}

test loop-script-no-crossing {a loop gain below 1 prints nothing and fails} -body {
    set folder [case_folder loop-low]
    lassign [loop_gain $loopFrequencies {pole {0.5 0.0} $f 1e8}] real imaginary
    write_data [file join $folder loop.dat] {frequency t t} [list $loopFrequencies $real $imaginary]
    set result [run_script loop $folder {SIGNOFF_VDD 1.8}]
    list [dict get $result code] [dict get $result figures]
} -result {1 {}}

# Peaks, swings and sweep ranges
# Three sines of 1 GHz sit at 1.2 V with amplitudes of 0.3, 0.5 and 0.4 V, and
# a spike to 3 V at 1 ns lies outside the window from 2 to 8 ns.

set peakTimes [grid 10e-9 5e-12]
proc peak_data {first second third} {
    set data [dict create]
    foreach name {a b c} amplitude [list $first $second $third] {
        dict set data $name [lmap t $::peakTimes {
            expr {abs($t - 1e-9) < 0.02e-9 ? 3.0 : 1.2 + $amplitude * sin(2.0 * $::pi * 1e9 * $t)}
        }]
    }
    return $data
}

test highest-middle {highest of three columns, the largest in the middle} -body {
    lassign [lo::highest $peakTimes [peak_data 0.3 0.5 0.4] {a b c} 2e-9 8e-9] peak name
    list [near $peak 1.7 2e-4] $name
} -result {ok b}

test highest-first-last {highest of three columns, the largest first and then last} -body {
    lassign [lo::highest $peakTimes [peak_data 0.5 0.3 0.4] {a b c} 2e-9 8e-9] first firstName
    lassign [lo::highest $peakTimes [peak_data 0.3 0.4 0.5] {a b c} 2e-9 8e-9] last lastName
    list [near $first 1.7 2e-4] $firstName [near $last 1.7 2e-4] $lastName
} -result {ok a ok c}

test highest-spike {a spike outside the window is not a peak} -body {
    lassign [lo::highest $peakTimes [peak_data 0.3 0.5 0.4] {a b c} 0 8e-9] peak name
    list [near $peak 3.0 1e-9] [near [lindex [lo::highest $peakTimes [peak_data 0.3 0.5 0.4] {a} 2e-9 8e-9] 0] 1.5 2e-4]
} -result {ok ok}

test highest-missing {a missing column or none at all fails} -body {
    list [failure {lo::highest $peakTimes [peak_data 0.3 0.5 0.4] {a d} 2e-9 8e-9}] \
        [failure {lo::highest $peakTimes [peak_data 0.3 0.5 0.4] {} 2e-9 8e-9}]
} -match glob -result {{failed: no column d*} {failed: no columns*}}

test swing-smallest-both {smallest swing, placed first and then last} -body {
    lassign [lo::smallest_swing $peakTimes [peak_data 0.3 0.5 0.4] {a b c} 2e-9 8e-9] first firstName
    lassign [lo::smallest_swing $peakTimes [peak_data 0.5 0.4 0.3] {a b c} 2e-9 8e-9] last lastName
    list [near $first 0.6 4e-4] $firstName [near $last 0.6 4e-4] $lastName
} -result {ok a ok c}

test swing-smallest-missing {a missing column fails} -body {
    failure {lo::smallest_swing $peakTimes [peak_data 0.3 0.5 0.4] {a e} 2e-9 8e-9}
} -match glob -result {failed: no column e*}

set sweepPoints {4.0 4.25 4.5 4.75 5.0 5.25 5.5 5.75 6.0 6.25 6.5}

test range-all {every point passes} -body {
    lo::pass_range $sweepPoints {1 1 1 1 1 1 1 1 1 1 1}
} -result {4.0 6.5}

test range-ends {points that fail at both ends} -body {
    lo::pass_range $sweepPoints {0 0 1 1 1 1 1 1 1 0 0}
} -result {4.5 6.0}

test range-longer-first {the longer of two runs, placed first} -body {
    lo::pass_range $sweepPoints {1 1 1 1 1 0 1 1 1 0 0}
} -result {4.0 5.0}

test range-longer-last {the longer of two runs, placed last} -body {
    lo::pass_range $sweepPoints {1 1 0 1 1 1 1 1 1 0 1}
} -result {4.75 6.0}

test range-none {a sweep with no pass fails} -body {
    failure {lo::pass_range {4.0 4.5 5.0} {0 0 0}}
} -match glob -result {failed: no point*}

test range-garbled {unequal lists, a falling or garbled frequency or a bad result fails} -body {
    list [failure {lo::pass_range {4.0 4.5} {1}}] \
        [failure {lo::pass_range {4.0 5.0 4.5} {1 1 1}}] \
        [failure {lo::pass_range {4.0 x 5.0} {1 1 1}}] \
        [failure {lo::pass_range {4.0 4.5} {1 2}}]
} -match glob -result {{failed: 2 frequencies*} {failed: *do not rise*} {failed: *not a number} {failed: *neither 0 nor 1}}

# Extracted net loads

# Write a small extracted netlist
# The driver nets sit inside lo_core, and a second subcircuit uses the same
# names, so only lo_core's capacitors may count.
proc netlist_case {name body} {
    set path [file join [case_folder $name] extracted.spice]
    set channel [open $path w]
    puts $channel "* lo_core, extracted by Magic"
    puts $channel ".subckt other A B"
    puts $channel "C0 xli_x VSS 1e-12"
    puts $channel ".ends"
    puts $channel ".subckt lo_core VDDD VSS"
    puts $channel $body
    puts $channel ".ends"
    close $channel
    return $path
}

test spice-number {SPICE numbers with and without a scale} -body {
    all_near [lmap text {2.5f 3e-15 1.2P 4meg 7} {lo::spice_number $text}] \
        {2.5e-15 3e-15 1.2e-12 4e6 7.0} 1e-20
} -result ok

test spice-number-garbled {a garbled number fails} -body {
    list [failure {lo::spice_number 2.5q}] [failure {lo::spice_number x}]
} -match glob -result {{failed: *not a SPICE number} {failed: *not a SPICE number}}

test net-load-first {capacitors with the net named first and second add up} -body {
    set path [netlist_case net-load "Cw0 xli_x VSS 2f\nCw1 VDDD XLI_X 3e-15\nCw2 xli_y1 xli_x 4f\nX0 xli_x G sky130_fd_pr__cap_mim_m3_1 l=12 w=12"]
    all_near [lo::net_capacitance $path lo_core {xli_x xli_y1}] {9e-15 4e-15} 1e-20
} -result ok

test net-load-order {the totals follow the order of the nets asked for} -body {
    set path [netlist_case net-order "Cw0 xli_x VSS 2f\nCw1 xli_y1 VSS 5f"]
    all_near [lo::net_capacitance $path lo_core {xli_y1 xli_x}] {5e-15 2e-15} 1e-20
} -result ok

test net-load-missing {a net with no capacitor, a missing cell or file fails} -body {
    set path [netlist_case net-missing "Cw0 xli_x VSS 2f"]
    list [failure {lo::net_capacitance $path lo_core {xli_x xli_y1}}] \
        [failure {lo::net_capacitance $path quad {xli_x}}] \
        [failure {lo::net_capacitance [file join $scratch none.spice] lo_core {xli_x}}]
} -match glob -result {{failed: *no capacitor on net xli_y1*} {failed: *no subcircuit quad} {failed: cannot read*}}

test net-load-garbled {a garbled capacitor line fails} -body {
    set path [netlist_case net-garbled "Cw0 xli_x VSS 2q\nCw1 xli_y1"]
    failure {lo::net_capacitance $path lo_core {xli_x}}
} -match glob -result {failed: *not a SPICE number}

test hierarchy-text {include lines are dropped and the rest is kept} -body {
    set path [file join [case_folder hierarchy] top.sp]
    set channel [open $path w]
    puts $channel "* top\n.include a.sp\n  .INCLUDE b.sp\nX1 a b cell\n.ends"
    close $channel
    list [lo::hierarchy_text $path] [failure {lo::hierarchy_text [file join $scratch none.sp]}]
} -match glob -result [list "* top\nX1 a b cell\n.ends\n\n" {failed: cannot read*}]

# Read the model bench's netlist blocks
source [file join $root scripts model.tcl]
set netlist [file join $cases model_netlist.spice]

test model-subckt-lines {the named subcircuit, continuation joined, comments dropped} -body {
    lassign [model::subckt_lines $netlist vco] ports lines
    list $ports [llength $lines] [lindex $lines 0]
} -result {{vddv vss tp tn} 3 {XM1 TP TN TAIL VSS sky130_fd_pr__nfet_01v8 w=40 l=0.15 nf=8}}

test model-subckt-other {the second subcircuit alone} -body {
    model::subckt_lines $netlist other
} -result {{a b} {{R1 A B 1k}}}

test model-subckt-missing {a missing subcircuit or file fails} -body {
    list [failure {model::subckt_lines $netlist buffer}] \
        [failure {model::subckt_lines [file join $cases none.spice] vco}]
} -match glob -result {{failed: *holds 0 subcircuits named buffer*} {failed: cannot read*}}

test model-select {lines that touch a net, and lines that do not} -body {
    lassign [model::subckt_lines $netlist vco] ports lines
    list [lmap line [model::select $lines {GP}] {lindex $line 0}] \
        [lmap line [model::select $lines {gp} 0] {lindex $line 0}]
} -result {XC1 {XM1 CwP}}

test model-line-nets {nets without parameters, values or model names} -body {
    lassign [model::subckt_lines $netlist vco] ports lines
    list [model::line_nets [lindex $lines 0]] [model::line_nets [lindex $lines 2]]
} -result {{tp tn tail vss} {tp vss}}

# Count and clean up
set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
tcltest::cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
