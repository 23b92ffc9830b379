# Power-down current measurement

source [file join [file dirname [info script]] lo.tcl]

lo::run {
    # Read the run
    set start [lo::environment PD_T0_S]
    set stop [lo::environment PD_T1_S]
    set data [lo::read_data [lo::data_file pd.dat] time {idd ibias iseq}]
    set time [dict get $data time]

    # Average each current
    foreach name {idd ibias iseq} {
        set mean($name) [lo::average $time [dict get $data $name] $start $stop]
    }
    lo::figure ipd_ua [expr {($mean(idd) + $mean(ibias)) * 1e6}]
    lo::figure idd_ua [expr {$mean(idd) * 1e6}]
    lo::figure ibias_ua [expr {$mean(ibias) * 1e6}]
    lo::figure seq_ua [expr {$mean(iseq) * 1e6}]
}
