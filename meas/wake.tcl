# Wake-up measurement

source [file join [file dirname [info script]] lo.tcl]

# Judge one LO cycle
proc good_cycle {time data cycle vdd} {
    set phase [dict get $cycle phase]
    if {$phase eq "" || [lo::phase_error $phase] > 10.0} {
        return 0
    }
    foreach name {li lib lq lqb} {
        set swing [lo::swing $time [dict get $data $name] \
            [dict get $cycle start] [dict get $cycle end]]
        if {$swing < 0.9 * $vdd} {
            return 0
        }
    }
    return 1
}

lo::run {
    # Read the run
    set vdd [lo::environment SIGNOFF_VDD]
    set data [lo::read_data [lo::data_file wake.dat] time \
        {pd ready rst li lib lq lqb gi gib gq gqb tp tn idd vb vddv vddd vddb itail ibias rsti
         vvar1 vvar2 ladder1 ladder2}]
    set time [dict get $data time]
    set runEnd [lindex $time end]

    # Find PD release and LO_READY
    set half [expr {$vdd / 2.0}]
    set pdTime [lindex [lo::falls $time [dict get $data pd] $half] 0]
    if {$pdTime eq ""} {
        lo::fail "PD never falls through VDD/2"
    }
    set readyTime [lo::next_edge [lo::rises $time [dict get $data ready] $half] $pdTime]
    if {$readyTime eq ""} {
        lo::fail "LO_READY never rises through VDD/2 after PD falls"
    }

    # Split the LO into cycles
    # The hysteresis keeps the slow offset decay at divider release from
    # counting as an LO edge.
    set inphase [lo::difference [dict get $data gi] [dict get $data gib]]
    set quadrature [lo::difference [dict get $data gq] [dict get $data gqb]]
    set cycles [lo::cycles $time $inphase $quadrature [expr {0.05 * $vdd}]]
    set starts [lmap cycle $cycles {dict get $cycle start}]
    set first [lo::locate $starts $readyTime]
    if {$first < 0 || [lindex $starts $first] < $readyTime} {
        incr first
    }
    set readyCycles [lrange $cycles $first [expr {$first + 7}]]
    if {[llength $readyCycles] < 8} {
        lo::fail "[llength $readyCycles] LO cycles after LO_READY, 8 needed"
    }
    set start [dict get [lindex $readyCycles 0] start]
    set stop [dict get [lindex $readyCycles end] end]
    set period [expr {($stop - $start) / 8.0}]
    set tailStart [expr {$runEnd - 8.0 * $period}]

    # Check the VCO against the LO
    set tank [lo::difference [dict get $data tp] [dict get $data tn]]
    set tankAmplitude [expr {[lo::swing $time $tank $start $stop] / 2.0}]
    set finalAmplitude [expr {[lo::swing $time $tank $tailStart $runEnd] / 2.0}]
    set vcoFrequency [lo::frequency $time $tank $start $stop 0.0 \
        [expr {0.1 * $tankAmplitude}]]
    set loFrequency [expr {1.0 / $period}]
    set vcoOk [expr {$tankAmplitude >= 0.9 * $finalAmplitude
        && [lo::is_half $vcoFrequency $loFrequency 0.005]}]
    lo::figure vco_ok $vcoOk
    lo::figure vco_amp_v $tankAmplitude
    lo::figure f_vco_ghz [expr {$vcoFrequency * 1e-9}]
    lo::figure f_lo_ghz [expr {$loFrequency * 1e-9}]
    lo::figure ready_ns [expr {($readyTime - $pdTime) * 1e9}]

    # Check the rails in power-down and the bias settling
    # The highest gated rail over the 2 ns before PD falls shows a header
    # left partly on. The tail current when DIV_RST falls, against its final
    # value, and VB at LO_READY against its final value show the bias slot.
    set railPeaks [lmap name {vddv vddd vddb} {
        lindex [lo::extremes $time [dict get $data $name] [expr {$pdTime - 2e-9}] $pdTime] 1
    }]
    lo::figure rails_pd_mv [expr {1e3 * [tcl::mathfunc::max {*}$railPeaks]}]
    set releaseTime [lo::next_edge [lo::falls $time [dict get $data rst] $half] $pdTime]
    if {$releaseTime eq ""} {
        lo::fail "DIV_RST never falls through VDD/2 after PD falls"
    }
    set itail [dict get $data itail]
    set finalTail [lo::average $time $itail $tailStart $runEnd]
    if {!($finalTail > 0.0)} {
        lo::fail "the final VCO tail current is not positive"
    }

    # Average the tail current over one LO cycle centred on the DIV_RST fall
    # It ripples by about 3% peak to peak at twice the VCO frequency, so a
    # single sample there would read the VCO phase rather than the bias.
    set releaseTail [lo::average $time $itail [expr {$releaseTime - 0.5 * $period}] \
        [expr {$releaseTime + 0.5 * $period}]]
    lo::figure tail_rst_pct [expr {100.0 * $releaseTail / $finalTail}]

    # Average the supply current over the last 10 ns of the divider reset
    lo::figure idd_reset_ma [expr {1e3 * [lo::average $time [dict get $data idd] [expr {$releaseTime - 10e-9}] $releaseTime]}]
    set vb [dict get $data vb]
    set vbReady [lo::average $time $vb $start $stop]
    lo::figure vb_err_mv [expr {1e3 * ($vbReady - [lo::average $time $vb $tailStart $runEnd])}]

    # Compare the filtered varactor levels with their ladder at LO_READY
    # The filter holds what the bypass left when DIV_RST fell, so the error
    # with the larger magnitude is the LO offset that the PLL takes over.
    set levelError 0.0
    foreach level {vvar1 vvar2} ladder {ladder1 ladder2} {
        set error [expr {[lo::average $time [dict get $data $level] $start $stop]
            - [lo::average $time [dict get $data $ladder] $start $stop]}]
        if {abs($error) > abs($levelError)} {
            set levelError $error
        }
    }
    lo::figure vvar_err_mv [expr {1e3 * $levelError}]

    # Check device stress, the LO_READY undershoot and the bias pin
    # The quad gates, the reset net and LO_READY are watched from PD release to the end
    # of the run, so the divider release and the header turn-on are inside.
    set gatePeaks [lmap name {gi gib gq gqb} {
        lindex [lo::extremes $time [dict get $data $name] $pdTime $runEnd] 1
    }]
    lo::figure gate_peak_v [tcl::mathfunc::max {*}$gatePeaks]
    lo::figure rsti_peak_v [lindex [lo::extremes $time [dict get $data rsti] $pdTime $runEnd] 1]
    lo::figure ready_low_mv [expr {1e3 * [lindex [lo::extremes $time [dict get $data ready] $pdTime $runEnd] 0]}]
    set pinLevel [lo::average $time [dict get $data ibias] $tailStart $runEnd]
    lo::figure ibias_headroom_mv [expr {1e3 * ($vdd - $pinLevel)}]
    if {!$vcoOk} {
        lo::note "VCO not settled or LO not at half its frequency at LO_READY\
                  (final tank amplitude [format %.4g $finalAmplitude] V)"
        return
    }

    # Measure swing and quadrature at LO_READY
    set drivers {li lib lq lqb}
    set swings [lmap name $drivers {
        lo::swing $time [dict get $data $name] $start $stop
    }]
    lo::figure swing_pct [expr {100.0 * [tcl::mathfunc::min {*}$swings] / $vdd}]
    lo::figure quad_err_deg [lo::phase_error [lo::mean_phase $readyCycles]]

    # Find where the LO stays good
    # Scan back from the end of the run to the last bad cycle. An LO that
    # stops before the end of the run is never good.
    set goodStart {}
    if {$runEnd - [dict get [lindex $cycles end] end] <= 2.0 * $period} {
        foreach cycle [lreverse $cycles] {
            if {![good_cycle $time $data $cycle $vdd]} {
                break
            }
            set goodStart [dict get $cycle start]
        }
    }
    if {$goodStart eq ""} {
        lo::note "the LO never stays at full swing and within 10 degrees of quadrature"
    } else {
        set awakeTime [expr {max($readyTime, $goodStart)}]
        lo::figure awake_ns [expr {($awakeTime - $pdTime) * 1e9}]
    }

    # Average supply current and gate bias
    lo::figure idd_ma [expr {[lo::average $time [dict get $data idd] $tailStart $runEnd] * 1e3}]
    lo::figure vb_v $vbReady
}
