# Quadrature measurement

source [file join [file dirname [info script]] lo.tcl]

lo::run {
    # Read the run
    set vdd [lo::environment SIGNOFF_VDD]
    set data [lo::read_data [lo::data_file quad.dat] time {gi gib gq gqb vb rsti}]
    set time [dict get $data time]

    # Split the LO into cycles
    set inphase [lo::difference [dict get $data gi] [dict get $data gib]]
    set quadrature [lo::difference [dict get $data gq] [dict get $data gqb]]
    set cycles [lo::cycles $time $inphase $quadrature [expr {0.05 * $vdd}]]

    # Drop a last cycle whose Q edge falls after the end of the run
    # A Q that lags by more than half a period has its falling edge there.
    if {[llength $cycles] && [dict get [lindex $cycles end] phase] eq ""} {
        set cycles [lrange $cycles 0 end-1]
    }
    if {[llength $cycles] < 16} {
        lo::fail "[llength $cycles] LO cycles in the run, 16 needed"
    }
    set lastCycles [lrange $cycles end-15 end]
    set start [dict get [lindex $lastCycles 0] start]
    set stop [dict get [lindex $lastCycles end] end]

    # Check that the LO runs to the end
    if {[lindex $time end] - $stop > 2.0 * ($stop - $start) / 16.0} {
        lo::fail "the LO stops at [format %.6g $stop] s, before the end of the run"
    }

    # Measure phase and gate bias
    # The signed skew is printed beside the error so that a mismatch run
    # gives the spread of the error itself, not of its magnitude.
    set phase [lo::mean_phase $lastCycles]
    lo::figure err_deg [lo::phase_error $phase]
    lo::figure skew_deg [lo::wrap [expr {$phase - 90.0}]]
    set gates {}
    foreach a [dict get $data gi] b [dict get $data gib] \
            c [dict get $data gq] d [dict get $data gqb] {
        lappend gates [expr {($a + $b + $c + $d) / 4.0}]
    }
    set offset [expr {[lo::average $time $gates $start $stop]
        - [lo::average $time [dict get $data vb] $start $stop]}]
    lo::figure gate_dc_minus_vb_mv [expr {$offset * 1e3}]

    # Measure each gate's time above VB over the same cycles
    set vb [dict get $data vb]
    foreach gate {gi gib gq gqb} {
        set share [lo::share_above $time [list [dict get $data $gate]] $vb $start $stop]
        lo::figure duty_${gate}_pct [expr {100.0 * $share}]
    }

    # Measure the overlaps, the larger of I with Ib and Q with Qb, and the
    # largest of each phase with the next (I with Q, Q with Ib, Ib with Qb, Qb with I)
    lassign [lo::largest_overlap $time $data $vb {{gi gib} {gq gqb}} $start $stop] share
    lo::figure overlap_iib_pct [expr {100.0 * $share}]
    lassign [lo::largest_overlap $time $data $vb {{gi gq} {gq gib} {gib gqb} {gqb gi}} $start $stop] share
    lo::figure overlap_iq_pct [expr {100.0 * $share}]

    # Find the highest quad gate and reset net over the whole run, divider release included
    set first [lindex $time 0]
    set last [lindex $time end]
    lo::figure gate_peak_v [lindex [lo::highest $time $data {gi gib gq gqb} $first $last] 0]
    lo::figure rsti_peak_v [lindex [lo::highest $time $data {rsti} $first $last] 0]
}
