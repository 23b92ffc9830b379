# Whole-circuit wake-up in band

source [file join [file dirname [info script]] tank.tcl]

set target 2.440e9

# In-band KVCO that sets the wake VCTRL, near the middle of the tuning runs' range
# The LO falls as VCTRL rises.
set kvco -210e6

# Write the wake deck for one band code
# The bench deck is pasted with its includes resolved, because a command
# bench takes its cells from the sign-off netlist and not from circuits/.
proc write_wake_deck {path code control} {
    set benches [file join $tank::root benches]
    set channel [open [file join $benches wake.sp]]
    set template [read $channel]
    close $channel

    set cells [join [list \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        [lo::hierarchy_text [file join $tank::root circuits lo_chain.sp]] \
        [lo::hierarchy_text [file join $tank::root circuits hohlo.sp]]] \n]
    set replacements [list \
        {^\.include \.\./circuits/hohlo\.sp$} $cells \
        {^\.include seq_cosim\.inc$} [include_text [file join $benches seq_cosim.inc]] \
        {^\.include fixtures\.inc$} [include_text [file join $benches fixtures.inc]] \
        {^\.param band_code=\d+$} ".param band_code=$code" \
        {^vctrl vctrl_source 0 [0-9.]+$} "vctrl vctrl_source 0 [format %.4f $control]"]
    foreach {pattern text} $replacements {
        set lines [split $template \n]
        set index [lsearch -regexp $lines $pattern]
        if {$index < 0 || [lsearch -regexp [lrange $lines [expr {$index + 1}] end] $pattern] >= 0} {
            lo::fail "benches/wake.sp must hold exactly one line matching $pattern"
        }
        set template [join [lreplace $lines $index $index $text] \n]
    }

    set channel [open $path w]
    puts -nonewline $channel $template
    close $channel
}

# Read an include file with the project root filled in
proc include_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [string map [list {$ROOT} $tank::root] $text]
}

lo::run {
    lo::command_start
    lo::environment SIGNOFF_VDD

    # Pick the band code nearest the band centre at the centre control voltage
    set highest [expr {[dict get [tank::measure 0 $tank::centreControl 0] vco] / 2.0}]
    set lowest [expr {[dict get [tank::measure 7 $tank::centreControl 0] vco] / 2.0}]
    set code [expr {max(0, min(7, round([tank::code_from $highest $lowest $target])))}]

    # Set VCTRL where that code puts the LO at the band centre, as a PLL would
    # The code step leaves the LO up to 30 MHz off the centre at 0.85 V.
    set predicted [tank::code_lo $highest $lowest $code]
    set control [expr {max(0.4, min(1.3, $tank::centreControl + ($target - $predicted) / $kvco))}]
    puts [format "band code %d at VCTRL %.3f V for the wake run" $code $control]

    # Run the whole circuit
    set deck [file join $::env(SIGNOFF_DIR) wake.sp]
    write_wake_deck $deck $code $control
    puts "running the wake transient"
    if {[catch {exec ngspice -b $deck >& [file join $::env(SIGNOFF_DIR) wake.log]} message]} {
        lo::fail "ngspice failed on the wake deck: $message"
    }
    set channel [open [file join $::env(SIGNOFF_DIR) wake.log]]
    set log [read $channel]
    close $channel
    if {[string match -nocase "*simulation(s) aborted*" $log]} {
        lo::fail "ngspice aborted the wake transient"
    }

    # Measure the run
    if {[catch {exec tclsh [file join $tank::root meas wake.tcl] 2>@ stderr} figures]} {
        lo::fail "the wake measurement failed: $figures"
    }
    puts $figures
    lo::figure band_code $code
    lo::figure vctrl_v $control
}
