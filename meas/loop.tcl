# Driver loop stability measurement

source [file join [file dirname [info script]] lo.tcl]

lo::run {
    # Read the run
    set data [lo::read_data [lo::data_file loop.dat] frequency {t.re t.im}]

    # Find unity gain and margin
    set margin [lo::loop_margin [dict get $data frequency] \
        [dict get $data t.re] [dict get $data t.im]]
    lo::figure pm_deg [dict get $margin pm_deg]
    lo::figure ugf_ghz [expr {[dict get $margin ugf_hz] * 1e-9}]
    lo::figure dc_gain_db [dict get $margin dc_gain_db]
}
