# Driver loop margin with extracted wiring

source [file join [file dirname [info script]] .. meas lo.tcl]

set root [file normalize [file join [file dirname [info script]] ..]]

# Nets of the I driver's input stage in the flat extracted core
set stageNets {xli_x xli_y1}

lo::run {
    lo::command_start

    # Read the stage's wiring load
    lassign [lo::net_capacitance $::env(SIGNOFF_NETLIST) lo_core $stageNets] xWire yWire
    puts [format "loop: extracted wiring %.2f fF on X and %.2f fF on Y" \
        [expr {$xWire * 1e15}] [expr {$yWire * 1e15}]]

    # Write the deck from the bench with the corner's models
    # The stage itself is the schematic of lo_driver.sp, because the core
    # netlist is flat and holds no single stage to break.
    set channel [open [file join $root benches loop.sp]]
    set text [read $channel]
    close $channel
    set include ".include [file join $root circuits lo_driver.sp]"
    set text [string map [list ".include ../circuits/lo_driver.sp" \
        ".include $::env(SIGNOFF_HEADER)\n$include" \
        ".param x_wire=0 y_wire=0" ".param x_wire=$xWire y_wire=$yWire"] $text]
    if {![string match "*x_wire=$xWire *" $text] || ![string match "*$include*" $text]} {
        lo::fail "benches/loop.sp no longer holds its include and wiring parameters"
    }
    set deck [file join $::env(SIGNOFF_DIR) loop_run.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel

    # Run the AC analysis
    puts "loop: running $deck"
    if {[catch {exec ngspice -b $deck >& [file join $::env(SIGNOFF_DIR) loop_ngspice.log]} message]} {
        lo::fail "ngspice failed: $message"
    }

    # Find unity gain and margin with the bench's own measurement
    puts [exec [info nameofexecutable] [file join $root meas loop.tcl]]
    lo::figure x_wire_ff [expr {$xWire * 1e15}]
    lo::figure y_wire_ff [expr {$yWire * 1e15}]
}
