# LO leakage measurement

source [file join [file dirname [info script]] lo.tcl]

lo::run {
    # Read the run
    set loFrequency [lo::environment LEAK_FLO_HZ]
    set start [lo::environment LEAK_T0_S]
    set stop [lo::environment LEAK_T1_S]
    set data [lo::read_data [lo::data_file leak.dat] time {rfp rfn}]
    set time [dict get $data time]

    # Add the power in both source resistors
    set power 0.0
    foreach side {rfp rfn} {
        set amplitude [lindex [lo::tone $time [dict get $data $side] $loFrequency $start $stop] 0]
        set power [expr {$power + [lo::power $amplitude 50.0]}]
    }
    lo::figure lo_rf_dbm [lo::power_dbm $power]
}
