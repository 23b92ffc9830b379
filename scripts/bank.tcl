# Band bank centring

source [file join [file dirname [info script]] tank.tcl]

set target 2.440e9

lo::run {
    lo::command_start
    lo::environment SIGNOFF_VDD

    # Run both ends of the bank at the centre control voltage
    set highest [dict get [tank::measure 0 $tank::centreControl 0] vco]
    set lowest [dict get [tank::measure 7 $tank::centreControl 0] vco]
    set estimate [tank::code_from [expr {$highest / 2.0}] [expr {$lowest / 2.0}] $target]
    puts [format "band code %.2f puts the LO at %.3f GHz" $estimate [expr {$target / 1e9}]]

    lo::figure code_0_ghz [expr {$highest / 2e9}]
    lo::figure code_7_ghz [expr {$lowest / 2e9}]
    lo::figure centre_code $estimate
}
