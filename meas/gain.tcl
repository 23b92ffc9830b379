# Conversion gain measurement

source [file join [file dirname [info script]] lo.tcl]

lo::run {
    # Read the run
    set rfFrequency [lo::environment GAIN_FRF_HZ]
    set ifFrequency [lo::environment GAIN_FIF_HZ]
    set start [lo::environment GAIN_T0_S]
    set stop [lo::environment GAIN_T1_S]
    set data [lo::read_data [lo::data_file gain.dat] time {rfp rfn ip in qp qn}]
    set time [dict get $data time]

    # Measure the tones
    set rf [lo::difference [dict get $data rfp] [dict get $data rfn]]
    set inphase [lo::difference [dict get $data ip] [dict get $data in]]
    set quadrature [lo::difference [dict get $data qp] [dict get $data qn]]
    set rfAmplitude [lindex [lo::tone $time $rf $rfFrequency $start $stop] 0]
    set inphaseAmplitude [lindex [lo::tone $time $inphase $ifFrequency $start $stop] 0]
    set quadratureAmplitude [lindex [lo::tone $time $quadrature $ifFrequency $start $stop] 0]

    # Compare I and Q
    set inphaseGain [lo::db [expr {$inphaseAmplitude / $rfAmplitude}]]
    set quadratureGain [lo::db [expr {$quadratureAmplitude / $rfAmplitude}]]
    lo::figure conv_i_db $inphaseGain
    lo::figure conv_q_db $quadratureGain
    lo::figure conv_db [expr {min($inphaseGain, $quadratureGain)}]
    lo::figure iq_mismatch_db [expr {abs($inphaseGain - $quadratureGain)}]
}
