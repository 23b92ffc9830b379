# Band search and tuning range

source [file join [file dirname [info script]] tank.tcl]

set lowTarget 2.400e9
set highTarget 2.480e9
# Aim the code above the band centre at 0.9 V, because the varactor does most
# of its tuning below 0.9 V and little above it.
set aim 2.500e9

lo::run {
    lo::command_start
    lo::environment SIGNOFF_VDD

    # Estimate the code from the tank frequency at both ends of the bank
    set code [tank::estimate_code 0.9 $aim]
    puts "estimated band code $code"

    # Verify the code at both ends of the control range, then one neighbour
    set tried {}
    while {1} {
        lappend tried $code
        set low [tank::measure $code 0.2 1]
        set high [tank::measure $code 1.6 1]
        if {[dict get $low lo] <= $lowTarget && [dict get $high lo] >= $highTarget} {
            break
        }
        set next [expr {[dict get $low lo] > $lowTarget ? $code + 1 : $code - 1}]
        if {[llength $tried] > 1 || $next < 0 || $next > 7} {
            puts "no code covers the band; reporting code $code"
            break
        }
        set code $next
    }

    lo::figure code $code
    lo::figure f_low_ghz [expr {[dict get $low lo] / 1e9}]
    lo::figure f_high_ghz [expr {[dict get $high lo] / 1e9}]
    lo::figure f_vco_low_ghz [expr {[dict get $low vco] / 1e9}]
    lo::figure f_vco_high_ghz [expr {[dict get $high vco] / 1e9}]
    lo::figure varactor_peak_v [expr {max([dict get $low gate_peak], [dict get $high gate_peak])}]
    lo::figure band_peak_v $tank::bandPeak
}
