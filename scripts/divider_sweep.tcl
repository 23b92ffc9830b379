# Divider input sweep

source [file join [file dirname [info script]] .. meas lo.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]
set frequencies {4.0 4.25 4.5 4.75 5.0 5.25 5.5 5.75 6.0 6.25 6.5}
set ratioTolerance 0.001
set swingShare 0.9
set drivers {li lib lq lqb}
set drive [lo::deck_param [file join $root benches lo_drive.inc] lo_drive_diff]

# Write one sweep deck
# The drive, enables and loads are those of the lo_drive bench include, with
# the buffer input frequency set per run and the drive read from it.
proc write_deck {path frequency} {
    set vdd $::env(SIGNOFF_VDD)
    set channel [open $path w]
    puts $channel "HOHLO divider sweep, buffer driven at $frequency GHz"
    puts $channel ".include $::env(SIGNOFF_HEADER)"
    puts $channel ".include $::env(SIGNOFF_NETLIST)"
    puts $channel ".include [file join $::root benches fixtures.inc]"
    puts $channel [lo::hierarchy_text [file join $::root circuits lo_chain.sp]]
    set side [expr {$::drive / 2.0}]
    puts $channel [string map [list @VDD@ $vdd @FREQUENCY@ ${frequency}e9 @SIDE@ $side] {
* Supplies and bias current
vdd vdd 0 @VDD@
vbench bench 0 @VDD@
xibias bench ibias bench_ibias

* Enables with real edges, in the sequencer's order
vbias_en bias_en_source 0 pwl(0 0 0.5n 0 0.6n @VDD@)
rbias_en bias_en_source bias_en 100
vvco_en vco_en_source 0 pwl(0 0 25n 0 25.1n @VDD@)
rvco_en vco_en_source vco_en 100
vdiv_rst div_rst_source 0 pwl(0 0 25n 0 25.1n @VDD@ 40n @VDD@ 40.1n 0)
rdiv_rst div_rst_source div_rst 100

* Drive the buffer around the VCO rail as the tank does
vtp tp_source vddv sin(0 @SIDE@ @FREQUENCY@)
vtn tn_source vddv sin(0 -@SIDE@ @FREQUENCY@)
rtp tp_source tp 150
rtn tn_source tn 150

* Silent RF ports and IF loads
vrfp rfp_emf 0 0
vrfn rfn_emf 0 0
xrfp rfp_emf rfp bench_rf_port
xrfn rfn_emf rfn bench_rf_port
xip ip bench_if_load
xin in bench_if_load
xqp qp bench_if_load
xqn qn bench_if_load

xdut vdd 0 bias_en vco_en div_rst ibias tp tn vddv nbias vvar1 vvar2 rfp rfn ip in qp qn lo_chain

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xc.li) v(xdut.xc.lib) v(xdut.xc.lq) v(xdut.xc.lqb)
tran 2p 70n 0 4p
let li = v(xdut.xc.li)
let lib = v(xdut.xc.lib)
let lq = v(xdut.xc.lq)
let lqb = v(xdut.xc.lqb)
wrdata sweep.dat li lib lq lqb
quit 0
.endc
.end}]
    close $channel
}

# Simulate and judge one input frequency
# Returns the I and Q frequencies in GHz, the smallest driver swing as a share
# of VDD, and 1 when the point divides. An LO with too few edges is a failed
# point, not a failed run.
proc sweep_point {frequency} {
    set name [format "sweep_%s" [string map {. p} $frequency]]
    set folder [file join $::env(SIGNOFF_DIR) $name]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    write_deck $deck $frequency
    if {[catch {exec ngspice -b $deck >& [file join $folder ngspice.log]} message]} {
        lo::fail "ngspice failed at $frequency GHz: $message"
    }
    set log [open [file join $folder ngspice.log]]
    set text [read $log]
    close $log
    if {[string match -nocase "*simulation(s) aborted*" $text]} {
        lo::fail "ngspice aborted the transient at $frequency GHz"
    }
    file rename -force [file join [pwd] sweep.dat] [file join $folder sweep.dat]
    set data [lo::read_data [file join $folder sweep.dat] time $::drivers]
    set time [dict get $data time]
    set stop [lindex $time end]
    set start [expr {$stop - 12e-9}]
    set vdd $::env(SIGNOFF_VDD)
    set hysteresis [expr {0.1 * $vdd}]

    # Measure both phases and the driver swing
    set results {}
    foreach {positive negative} {li lib lq lqb} {
        set difference [lo::difference [dict get $data $positive] [dict get $data $negative]]
        try {
            lappend results [expr {[lo::frequency $time $difference $start $stop 0.0 $hysteresis] / 1e9}]
        } trap {LO MEASURE} {} {
            lappend results {}
        }
    }
    lassign [lo::smallest_swing $time $data $::drivers $start $stop] swing
    set share [expr {$swing / $vdd}]

    # Judge the point
    set pass [expr {$share >= $::swingShare}]
    foreach divided $results {
        if {$divided eq "" || ![lo::is_half $frequency $divided $::ratioTolerance]} {
            set pass 0
        }
    }
    return [list {*}$results $share $pass]
}

lo::run {
    lo::command_start {SIGNOFF_CORNER}
    lo::environment SIGNOFF_VDD
    set corner $::env(SIGNOFF_CORNER)

    # Sweep the input frequency
    set rows {}
    set passes {}
    set failed {}
    foreach frequency $frequencies {
        puts "running the divider at $frequency GHz"
        lassign [sweep_point $frequency] inphase quadrature share pass
        set shown [lmap value [list $inphase $quadrature] {
            expr {$value eq "" ? "none" : [format %.5f $value]}
        }]
        puts [format "  I %s GHz, Q %s GHz, smallest swing %.1f%% of VDD, %s" \
            {*}$shown [expr {100.0 * $share}] [expr {$pass ? "divides" : "fails"}]]
        lappend rows [format "%s,%s,%s,%s,%.1f,%s" $corner $frequency {*}$shown \
            [expr {100.0 * $share}] [expr {$pass ? "pass" : "fail"}]]
        lappend passes $pass
        if {!$pass} {
            lappend failed $frequency
        }
    }

    # Write the points and the range
    set channel [open divider_sweep.csv w]
    puts $channel "# Written by scripts/divider_sweep.tcl"
    puts $channel "corner,input_ghz,i_ghz,q_ghz,swing_pct,result"
    puts $channel [join $rows \n]
    close $channel
    try {
        set range [lo::pass_range $frequencies $passes]
    } trap {LO MEASURE} {} {
        set range {none none}
    }
    lassign $range lowest highest
    set channel [open divider_range.csv w]
    puts $channel [format "%s,%s,%s,%s" $corner $lowest $highest [join $failed " "]]
    close $channel
    puts "divides $lowest to $highest GHz at $corner"
    if {[llength $failed]} {
        puts "fails at [join $failed {, }] GHz"
    }

    # Print the figures
    lo::figure lo_drive_diff_v $drive
    lo::figure points_failed [llength $failed]
    if {$lowest ne "none"} {
        lo::figure lowest_ghz $lowest
        lo::figure highest_ghz $highest
    }
}
