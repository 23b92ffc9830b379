# LO measurement library

namespace eval lo {
    variable figures {}
    variable script [file tail $::argv0]
}

# Stop with a message
proc lo::fail {message} {
    return -code error -errorcode {LO MEASURE} $message
}

# Warn without stopping
proc lo::note {message} {
    variable script
    puts stderr "$script: note: $message"
}

# Test for a finite number
proc lo::finite {value} {
    if {![string is double -strict $value]} {
        return 0
    }
    if {[catch {expr {abs($value) < Inf}} result]} {
        return 0
    }
    return $result
}

# Queue a figure for printing
proc lo::figure {name value} {
    variable figures
    if {![finite $value]} {
        fail "$name is not a finite number ($value)"
    }
    lappend figures $name $value
}

# Run a script body and print its figures
# Figures are held back until the body has finished, so a failure part way
# through prints none of them.
proc lo::run {body} {
    variable figures
    variable script
    set figures {}
    set code [catch {uplevel 1 $body} message]
    if {$code ni {0 2}} {
        puts stderr "$script: $message"
        exit 1
    }
    foreach {name value} $figures {
        if {[string is entier -strict $value]} {
            puts "$name = $value"
        } else {
            puts [format "%s = %#.6g" $name $value]
        }
    }
    exit 0
}

# Read a number from the environment
proc lo::environment {name} {
    if {![info exists ::env($name)]} {
        fail "environment variable $name is not set"
    }
    set value [string trim $::env($name)]
    if {![finite $value]} {
        fail "environment variable $name is not a number ($value)"
    }
    return [expr {double($value)}]
}

# Enter the run folder of a command bench
proc lo::command_start {{names {}}} {
    foreach name [list SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR {*}$names] {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            fail "environment variable $name is not set"
        }
    }
    cd $::env(SIGNOFF_DIR)
}

# Locate a file in the run folder
proc lo::data_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)] || $::env(SIGNOFF_DIR) eq ""} {
        fail "environment variable SIGNOFF_DIR is not set"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# Read a wrdata file of one row as a dict of name to value
proc lo::read_row {path names} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set rows {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne ""} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    close $channel
    if {[llength $rows] != 2} {
        fail "$path holds [llength $rows] lines, a header and one row expected"
    }
    lassign $rows header values
    if {[llength $header] != [llength $values]} {
        fail "$path: [llength $header] names and [llength $values] values"
    }
    set point [dict create]
    foreach name $header value $values {
        if {![finite $value]} {
            fail "$path: $name is '$value'"
        }
        dict set point $name $value
    }
    foreach name $names {
        if {![dict exists $point $name]} {
            fail "$path: no value $name"
        }
    }
    return $point
}

# Read a wrdata file into columns
# A complex vector is written as two columns of the same name, the real part
# first. They are returned as NAME.re and NAME.im.
proc lo::read_data {path scale names} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    try {
        return [read_columns $channel $path $scale $names]
    } finally {
        close $channel
    }
}

# Parse an open wrdata file
proc lo::read_columns {channel path scale names} {

    # Find the header
    set lineNumber 0
    set header {}
    while {[gets $channel line] >= 0} {
        incr lineNumber
        if {[string trim $line] ne ""} {
            set header [regexp -all -inline {\S+} $line]
            break
        }
    }
    if {![llength $header]} {
        fail "$path is empty"
    }
    if {[lindex $header 0] ne $scale} {
        fail "$path: first column is '[lindex $header 0]', '$scale' expected"
    }

    # Name the columns
    set keys {}
    set count [llength $header]
    foreach name $header {
        if {![regexp {^[A-Za-z_][A-Za-z0-9_.()#:+-]*$} $name]} {
            fail "$path line $lineNumber: '$name' is not a vector name"
        }
        if {[lindex $keys end] eq $name} {
            lset keys end $name.re
            lappend keys $name.im
        } elseif {$name in $keys || "$name.re" in $keys} {
            fail "$path: column $name appears more than twice or apart"
        } else {
            lappend keys $name
        }
    }

    # Pick the wanted columns
    set indices {}
    foreach name [linsert $names 0 $scale] {
        set index [lsearch -exact $keys $name]
        if {$index < 0} {
            fail "$path: no column $name (columns: [join $keys { }])"
        }
        lappend indices $index
        set column($index) {}
    }

    # Read the rows
    # Exponents of three digits are accepted only when negative, so that an
    # overflow never reaches the arithmetic.
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE](?:[-+]?[0-9]{1,2}|-[0-9]{3}))?}
    set pattern "^\\s*(?:$number\\s+)*$number\\s*\$"
    set format "[string repeat {%g } $count]%n"
    while {[gets $channel line] >= 0} {
        incr lineNumber
        set line [string trimright $line]
        if {$line eq ""} {
            continue
        }
        if {![regexp $pattern $line]} {
            fail "$path line $lineNumber: cannot parse '[string range [string trim $line] 0 79]'"
        }
        set values [scan $line $format]
        if {[lindex $values end] != [string length $line]} {
            fail "$path line $lineNumber: [llength $line] fields, $count expected"
        }
        foreach index $indices {
            lappend column($index) [lindex $values $index]
        }
    }

    # Check the scale
    set scaleValues $column([lindex $indices 0])
    if {[llength $scaleValues] < 2} {
        fail "$path holds [llength $scaleValues] rows, 2 or more expected"
    }
    set previous [lindex $scaleValues 0]
    set row 0
    foreach value [lrange $scaleValues 1 end] {
        incr row
        if {$value < $previous} {
            fail "$path: $scale falls at data row [expr {$row + 1}]"
        }
        set previous $value
    }
    if {$previous <= [lindex $scaleValues 0]} {
        fail "$path: $scale does not advance"
    }

    # Return the wanted columns
    set data [dict create]
    foreach name [linsert $names 0 $scale] index $indices {
        dict set data $name $column($index)
    }
    return $data
}

# Subtract two columns
proc lo::difference {first second} {
    lmap a $first b $second {expr {$a - $b}}
}

# Find the last sample at or before a time
proc lo::locate {times time} {
    lsearch -sorted -real -bisect $times $time
}

# Check that a window lies inside the data
proc lo::check_window {times start stop} {
    if {!($stop > $start)} {
        fail "empty window from $start to $stop s"
    }
    if {$start < [lindex $times 0] || $stop > [lindex $times end]} {
        fail "window $start to $stop s lies outside the data\
              ([lindex $times 0] to [lindex $times end] s)"
    }
}

# Interpolate a value at one time
proc lo::value_at {times values time} {
    set k [locate $times $time]
    if {$k < 0 || $time > [lindex $times end]} {
        fail "time $time s lies outside the data"
    }
    if {$k == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $k]
    set t1 [lindex $times $k+1]
    set v0 [lindex $values $k]
    set v1 [lindex $values $k+1]
    if {$t1 == $t0} {
        return $v1
    }
    expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}
}

# Cut a window with interpolated ends
proc lo::window {times values start stop} {
    check_window $times $start $stop
    set first [expr {[locate $times $start] + 1}]
    set last [locate $times $stop]
    if {[lindex $times $last] == $stop} {
        incr last -1
    }
    set windowTimes [list $start {*}[lrange $times $first $last] $stop]
    set windowValues [list [value_at $times $values $start] \
        {*}[lrange $values $first $last] [value_at $times $values $stop]]
    list $windowTimes $windowValues
}

# Minimum and maximum over a window
proc lo::extremes {times values start stop} {
    lassign [window $times $values $start $stop] -> windowValues
    list [tcl::mathfunc::min {*}$windowValues] \
        [tcl::mathfunc::max {*}$windowValues]
}

# Peak-to-peak swing over a window
proc lo::swing {times values start stop} {
    lassign [extremes $times $values $start $stop] low high
    expr {$high - $low}
}

# Time average over a window
proc lo::average {times values start stop} {
    lassign [window $times $values $start $stop] windowTimes windowValues
    set sum 0.0
    set t0 [lindex $windowTimes 0]
    set v0 [lindex $windowValues 0]
    foreach t1 [lrange $windowTimes 1 end] v1 [lrange $windowValues 1 end] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    expr {$sum / ($stop - $start)}
}

# Find rising and falling crossings
# Each crossing is the interpolated time where the signal passes the level.
# With a hysteresis h, an edge counts only once the signal has gone from
# below level-h to above level+h (or back), and the last pass of the level
# inside that excursion is taken, so ringing near the level gives one edge.
proc lo::edges {times values level {hysteresis 0.0}} {
    if {$hysteresis < 0} {
        fail "negative hysteresis $hysteresis"
    }
    set upper [expr {$level + $hysteresis}]
    set lower [expr {$level - $hysteresis}]
    set rises {}
    set falls {}
    set riseTime {}
    set fallTime {}
    set previousTime [lindex $times 0]
    set previousValue [lindex $values 0]
    set state {}
    if {$previousValue >= $upper} {
        set state high
    } elseif {$previousValue <= $lower} {
        set state low
    }
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        if {$previousValue < $level && $value >= $level} {
            set riseTime [expr {$previousTime + ($level - $previousValue)
                * ($time - $previousTime) / ($value - $previousValue)}]
        } elseif {$previousValue >= $level && $value < $level} {
            set fallTime [expr {$previousTime + ($previousValue - $level)
                * ($time - $previousTime) / ($previousValue - $value)}]
        }
        if {$value >= $upper} {
            if {$state eq "low"} {
                lappend rises $riseTime
            }
            set state high
        } elseif {$value <= $lower} {
            if {$state eq "high"} {
                lappend falls $fallTime
            }
            set state low
        }
        set previousTime $time
        set previousValue $value
    }
    list $rises $falls
}

# Find rising crossings
proc lo::rises {times values level {hysteresis 0.0}} {
    lindex [edges $times $values $level $hysteresis] 0
}

# Find falling crossings
proc lo::falls {times values level {hysteresis 0.0}} {
    lindex [edges $times $values $level $hysteresis] 1
}

# Find the first crossing at or after a time
proc lo::next_edge {edgeTimes time} {
    set k [lsearch -sorted -real -bisect $edgeTimes $time]
    if {$k < 0 || [lindex $edgeTimes $k] < $time} {
        incr k
    }
    if {$k >= [llength $edgeTimes]} {
        return {}
    }
    lindex $edgeTimes $k
}

# Frequency from rising crossings in a window
proc lo::frequency {times values start stop {level 0.0} {hysteresis 0.0}} {
    lassign [window $times $values $start $stop] windowTimes windowValues
    set crossings [rises $windowTimes $windowValues $level $hysteresis]
    if {[llength $crossings] < 2} {
        fail "[llength $crossings] rising crossings from $start to $stop s,\
              2 or more needed for a frequency"
    }
    expr {([llength $crossings] - 1)
        / ([lindex $crossings end] - [lindex $crossings 0])}
}

# Check that a divided frequency is half the source frequency
# Returns 1 when 2 * divided / source lies within the relative tolerance of 1.
proc lo::is_half {source divided tolerance} {
    if {![string is double -strict $source] || !($source > 0.0)} {
        fail "source frequency '$source' is not a positive number"
    }
    if {![string is double -strict $divided]} {
        fail "divided frequency '$divided' is not a number"
    }
    expr {abs(2.0 * $divided / $source - 1.0) <= $tolerance}
}

# Wrap an angle into -180 to 180 degrees
proc lo::wrap {degrees} {
    set wrapped [expr {fmod($degrees + 180.0, 360.0)}]
    if {$wrapped < 0} {
        set wrapped [expr {$wrapped + 360.0}]
    }
    expr {$wrapped - 180.0}
}

# Circular mean of angles in degrees
# Returns an empty string when the angles cancel and there is no mean.
proc lo::circular_mean {angles} {
    if {![llength $angles]} {
        return {}
    }
    set pi [expr {acos(-1.0)}]
    set sine 0.0
    set cosine 0.0
    foreach angle $angles {
        set sine [expr {$sine + sin($angle * $pi / 180.0)}]
        set cosine [expr {$cosine + cos($angle * $pi / 180.0)}]
    }
    if {hypot($sine, $cosine) < 1e-6 * [llength $angles]} {
        return {}
    }
    set mean [expr {atan2($sine, $cosine) * 180.0 / $pi}]
    if {$mean < 0} {
        set mean [expr {$mean + 360.0}]
    }
    return $mean
}

# Delay to the next crossing, in degrees of a period
proc lo::delay_phase {edgeTimes time period} {
    set edge [next_edge $edgeTimes $time]
    if {$edge eq "" || $edge - $time >= $period} {
        return {}
    }
    expr {360.0 * ($edge - $time) / $period}
}

# Split a quadrature pair into cycles
# A cycle runs from one rising zero crossing of the first signal to the next.
# Its phase is the lag of the second signal, averaged over the rising and the
# falling edges so that a duty-cycle error shows. The phase is empty when an
# edge is missing from the cycle.
proc lo::cycles {times first second {hysteresis 0.0}} {
    lassign [edges $times $first 0.0 $hysteresis] firstRises firstFalls
    lassign [edges $times $second 0.0 $hysteresis] secondRises secondFalls
    set result {}
    foreach start [lrange $firstRises 0 end-1] end [lrange $firstRises 1 end] {
        set period [expr {$end - $start}]
        set risePhase [delay_phase $secondRises $start $period]
        set fallPhase {}
        set fall [next_edge $firstFalls $start]
        if {$fall ne "" && $fall < $end} {
            set fallPhase [delay_phase $secondFalls $fall $period]
        }
        set phase {}
        if {$risePhase ne "" && $fallPhase ne ""} {
            set phase [circular_mean [list $risePhase $fallPhase]]
        }
        lappend result [dict create start $start end $end phase $phase \
            rise $risePhase fall $fallPhase]
    }
    return $result
}

# Mean phase of a run of cycles
proc lo::mean_phase {cycles} {
    if {![llength $cycles]} {
        fail "no LO cycles to average"
    }
    set phases {}
    foreach cycle $cycles {
        set phase [dict get $cycle phase]
        if {$phase eq ""} {
            fail "no quadrature edge in the LO cycle at\
                  [format %.6g [dict get $cycle start]] s"
        }
        lappend phases $phase
    }
    set mean [circular_mean $phases]
    if {$mean eq ""} {
        fail "cycle phases cancel and have no mean"
    }
    return $mean
}

# Distance from a target phase
proc lo::phase_error {phase {target 90.0}} {
    expr {abs([wrap [expr {$phase - $target}]])}
}

# Amplitude and phase of one tone
# The window must hold a whole number of periods and at least 20 samples per
# period, because the trapezoid sum on a non-uniform grid is exact only for
# slow signals and leaks between tones otherwise.
proc lo::tone {times values frequency start stop} {
    if {!($frequency > 0)} {
        fail "tone frequency $frequency Hz is not positive"
    }
    set periods [expr {($stop - $start) * $frequency}]
    if {abs($periods - round($periods)) > 1e-3 || round($periods) < 1} {
        fail "window from $start to $stop s holds [format %.6g $periods]\
              periods of $frequency Hz, a whole number expected"
    }
    lassign [window $times $values $start $stop] windowTimes windowValues
    set omega [expr {2.0 * acos(-1.0) * $frequency}]
    set t0 [lindex $windowTimes 0]
    set v0 [lindex $windowValues 0]
    set c0 [expr {$v0 * cos($omega * $t0)}]
    set s0 [expr {$v0 * sin($omega * $t0)}]
    set cosineSum 0.0
    set sineSum 0.0
    set widest 0.0
    foreach t1 [lrange $windowTimes 1 end] v1 [lrange $windowValues 1 end] {
        set c1 [expr {$v1 * cos($omega * $t1)}]
        set s1 [expr {$v1 * sin($omega * $t1)}]
        set step [expr {$t1 - $t0}]
        set cosineSum [expr {$cosineSum + 0.5 * ($c0 + $c1) * $step}]
        set sineSum [expr {$sineSum + 0.5 * ($s0 + $s1) * $step}]
        if {$step > $widest} {
            set widest $step
        }
        set t0 $t1
        set c0 $c1
        set s0 $s1
    }
    if {$widest * $frequency > 0.05} {
        fail "time step of [format %.4g $widest] s is too coarse for\
              $frequency Hz (20 samples per period needed)"
    }
    set real [expr {2.0 * $cosineSum / ($stop - $start)}]
    set imaginary [expr {-2.0 * $sineSum / ($stop - $start)}]
    list [expr {hypot($real, $imaginary)}] \
        [expr {atan2($imaginary, $real) * 180.0 / acos(-1.0)}]
}

# Voltage ratio in dB
proc lo::db {ratio} {
    if {!($ratio > 0)} {
        fail "ratio $ratio has no value in dB"
    }
    expr {20.0 * log10($ratio)}
}

# Power of a sine amplitude into a resistance
proc lo::power {amplitude resistance} {
    if {!($resistance > 0)} {
        fail "resistance $resistance ohm is not positive"
    }
    expr {$amplitude * $amplitude / (2.0 * $resistance)}
}

# Power in dBm
proc lo::power_dbm {watts} {
    if {!($watts > 0)} {
        fail "power $watts W has no value in dBm"
    }
    expr {10.0 * log10($watts / 1e-3)}
}

# Sine amplitude into a resistance, in dBm
proc lo::dbm {amplitude resistance} {
    power_dbm [power $amplitude $resistance]
}

# Unity-gain frequency and phase margin
# The loop gain is T = -(returned signal)/(injected signal), so a negative
# feedback loop has T real and positive at low frequency and the margin is
# 180 degrees plus the phase of T where |T| falls through 1. Where |T| falls
# through 1 more than once, the smallest margin is returned with its frequency.
proc lo::loop_margin {frequencies real imaginary} {
    set count [llength $frequencies]
    if {$count < 2} {
        fail "loop gain has $count points, 2 or more needed"
    }
    if {[lindex $frequencies 0] <= 0} {
        fail "loop gain starts at [lindex $frequencies 0] Hz, above 0 expected"
    }
    foreach f0 [lrange $frequencies 0 end-1] f1 [lrange $frequencies 1 end] {
        if {$f1 <= $f0} {
            fail "loop gain frequencies do not rise at $f1 Hz"
        }
    }

    # Unwrap the phase from the lowest frequency
    set pi [expr {acos(-1.0)}]
    set magnitudes {}
    set phases {}
    set offset 0.0
    set previous {}
    foreach x $real y $imaginary {
        set phase [expr {atan2($y, $x) * 180.0 / $pi}]
        if {$previous ne ""} {
            set offset [expr {$offset - 360.0 * round(($phase + $offset - $previous) / 360.0)}]
        }
        set previous [expr {$phase + $offset}]
        lappend phases $previous
        lappend magnitudes [expr {hypot($x, $y)}]
    }

    # Check the sign and the ends
    if {abs([lindex $phases 0]) >= 90.0} {
        fail "loop gain has a phase of [format %.4g [lindex $phases 0]] degrees\
              at the lowest frequency, near 0 expected for negative feedback"
    }
    if {[lindex $magnitudes 0] <= 1.0} {
        fail "loop gain is [format %.4g [lindex $magnitudes 0]] at the lowest\
              frequency and never crosses 1"
    }
    if {[lindex $magnitudes end] >= 1.0} {
        fail "loop gain is still [format %.4g [lindex $magnitudes end]] at the\
              highest frequency"
    }

    # Take the worst crossing of unity
    set margin {}
    for {set k 0} {$k < $count - 1} {incr k} {
        set m0 [lindex $magnitudes $k]
        set m1 [lindex $magnitudes $k+1]
        if {!($m0 >= 1.0 && $m1 < 1.0)} {
            continue
        }
        if {$m1 <= 0} {
            fail "loop gain is zero at [lindex $frequencies $k+1] Hz"
        }
        set f0 [lindex $frequencies $k]
        set f1 [lindex $frequencies $k+1]
        set fraction [expr {log($m0) / (log($m0) - log($m1))}]
        set crossing [expr {exp(log($f0) + $fraction * (log($f1) - log($f0)))}]
        set phase [expr {[lindex $phases $k]
            + $fraction * ([lindex $phases $k+1] - [lindex $phases $k])}]
        set candidate [expr {180.0 + $phase}]
        if {$margin eq "" || $candidate < $margin} {
            set margin $candidate
            set unity $crossing
        }
    }
    dict create pm_deg $margin ugf_hz $unity \
        dc_gain_db [expr {20.0 * log10([lindex $magnitudes 0])}]
}

# Highest value of several columns over a window
# Returns the value and the name of the column that holds it.
proc lo::highest {times data names start stop} {
    if {![llength $names]} {
        fail "no columns to search for a peak"
    }
    set peak {}
    foreach name $names {
        if {![dict exists $data $name]} {
            fail "no column $name to search for a peak"
        }
        set high [lindex [extremes $times [dict get $data $name] $start $stop] 1]
        if {$peak eq "" || $high > $peak} {
            set peak $high
            set where $name
        }
    }
    list $peak $where
}

# Share of a window during which every column lies above a reference
# The columns and the reference share one time grid. Each is taken as linear
# between samples, so the share is exact for piecewise-linear signals.
proc lo::share_above {times columns reference start stop} {
    if {![llength $columns]} {
        fail "no columns to compare with the reference"
    }
    set differences {}
    foreach values $columns {
        if {[llength $values] != [llength $times] || [llength $reference] != [llength $times]} {
            fail "[llength $times] times, [llength $values] values and\
                  [llength $reference] reference values"
        }
        lassign [window $times [difference $values $reference] $start $stop] windowTimes windowValues
        lappend differences $windowValues
    }

    # Add up the intervals where all are above
    set total 0.0
    for {set k 0} {$k < [llength $windowTimes] - 1} {incr k} {
        set low 0.0
        set high 1.0
        foreach values $differences {
            set v0 [lindex $values $k]
            set v1 [lindex $values $k+1]
            if {$v0 > 0 && $v1 > 0} {
                continue
            }
            if {$v0 <= 0 && $v1 <= 0} {
                set high 0.0
                break
            }
            set crossing [expr {$v0 / ($v0 - $v1)}]
            if {$v0 > 0} {
                set high [expr {min($high, $crossing)}]
            } else {
                set low [expr {max($low, $crossing)}]
            }
        }
        if {$high > $low} {
            set total [expr {$total + ($high - $low)
                * ([lindex $windowTimes $k+1] - [lindex $windowTimes $k])}]
        }
    }
    expr {$total / ($stop - $start)}
}

# Largest overlap above a reference among pairs of columns
# Returns the share of the window and the pair that has it, the first pair
# where two are equal.
proc lo::largest_overlap {times data reference pairs start stop} {
    if {![llength $pairs]} {
        fail "no pairs of columns to overlap"
    }
    set largest {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            fail "'$pair' is not a pair of columns"
        }
        foreach name $pair {
            if {![dict exists $data $name]} {
                fail "no column $name to overlap"
            }
        }
        set share [share_above $times [lmap name $pair {dict get $data $name}] \
            $reference $start $stop]
        if {$largest eq "" || $share > $largest} {
            set largest $share
            set where $pair
        }
    }
    list $largest $where
}

# Smallest peak-to-peak swing of several columns over a window
# Returns the swing and the name of the column that has it.
proc lo::smallest_swing {times data names start stop} {
    if {![llength $names]} {
        fail "no columns to measure a swing on"
    }
    set least {}
    foreach name $names {
        if {![dict exists $data $name]} {
            fail "no column $name to measure a swing on"
        }
        set swing [swing $times [dict get $data $name] $start $stop]
        if {$least eq "" || $swing < $least} {
            set least $swing
            set where $name
        }
    }
    list $least $where
}

# Longest unbroken run of passing points in a sweep
# The frequencies must rise. Returns the first and last frequency of the
# longest run of passes, the lower run where two are equally long.
proc lo::pass_range {frequencies passes} {
    if {[llength $frequencies] != [llength $passes]} {
        fail "[llength $frequencies] frequencies and [llength $passes] results"
    }
    set previous {}
    foreach frequency $frequencies pass $passes {
        if {![finite $frequency]} {
            fail "sweep frequency '$frequency' is not a number"
        }
        if {$previous ne "" && $frequency <= $previous} {
            fail "sweep frequencies do not rise at $frequency"
        }
        if {$pass ni {0 1}} {
            fail "sweep result '$pass' is neither 0 nor 1"
        }
        set previous $frequency
    }
    set best {}
    set bestLength 0
    set runStart {}
    set runLength 0
    foreach frequency $frequencies pass $passes {
        if {!$pass} {
            set runLength 0
            continue
        }
        if {$runLength == 0} {
            set runStart $frequency
        }
        incr runLength
        if {$runLength > $bestLength} {
            set bestLength $runLength
            set best [list $runStart $frequency]
        }
    }
    if {!$bestLength} {
        fail "no point of the sweep passes"
    }
    return $best
}

# Read a SPICE number with its scale suffix
proc lo::spice_number {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?$} \
            $text -> mantissa suffix]} {
        fail "'$text' is not a SPICE number"
    }
    set value [expr {double($mantissa)}]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scales [string tolower $suffix]]}]
    }
    return $value
}

# Read a number that a deck sets with .param
# The parameter must be set exactly once, to a plain number.
proc lo::deck_param {path name} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set values {}
    foreach line [split $text \n] {
        if {[regexp -nocase "^\\s*\\.param\\s+[string tolower $name]\\s*=\\s*(.*\\S)\\s*\$" [string tolower $line] -> value]} {
            lappend values $value
        }
    }
    if {[llength $values] != 1} {
        fail "$path sets $name [llength $values] times, once expected"
    }
    spice_number [lindex $values 0]
}

# Total wiring capacitance on nets of one subcircuit
# Every capacitor element that touches a net counts in full, whatever its other
# end, because a coupling capacitor loads the net as much as one to VSS.
# Returns the totals in farads in the order of the nets. A net with no
# capacitor fails, because a net name that the extraction does not use would
# otherwise read as an unloaded net.
proc lo::net_capacitance {path subckt nets} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set inside 0
    set found 0
    foreach net $nets {
        set total([string tolower $net]) 0.0
        set count([string tolower $net]) 0
    }
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq [string tolower $subckt]}]
            incr found $inside
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || ![string match c* $first]} {
            continue
        }
        if {[llength $words] < 4} {
            fail "$path: capacitor line '$line' has too few fields"
        }
        set value [spice_number [lindex $words 3]]
        foreach node [lrange $words 1 2] {
            set node [string tolower $node]
            if {[info exists total($node)]} {
                set total($node) [expr {$total($node) + $value}]
                incr count($node)
            }
        }
    }
    if {!$found} {
        fail "$path holds no subcircuit $subckt"
    }
    lmap net $nets {
        set key [string tolower $net]
        if {!$count($key)} {
            fail "$path: no capacitor on net $net of $subckt"
        }
        set total($key)
    }
}

# Copy a hierarchy file without its includes
# The listed cells come from the sign-off netlist, so a file that only wires
# them together is pasted into a deck with its .include lines dropped.
proc lo::hierarchy_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text {}
    foreach line [split [read $channel] \n] {
        if {![regexp -nocase {^\s*\.include} $line]} {
            append text $line \n
        }
    }
    close $channel
    return $text
}
