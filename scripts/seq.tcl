# Sequencer logic bench

namespace eval seq {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable counts {checks failures unknown_outputs random_state_violations}
    variable endLine "seq_tb: finished"
}

# Read the summary that the bench prints
# Returns a dict of the counts. Every count must appear exactly once, and the
# bench must have reached its last line.
proc seq::summary {text} {
    variable counts
    variable endLine
    set result [dict create]
    set finished 0
    foreach line [split $text "\n"] {
        set line [string trimright $line "\r"]
        if {$line eq $endLine} {
            incr finished
            continue
        }
        set name [lindex [regexp -inline {^\s*([a-z_]+)} $line] 1]
        if {$name ni $counts} {
            continue
        }
        if {![regexp {^(\w+) (0|[1-9][0-9]*)$} $line -> name value]} {
            error "garbled summary line: $line"
        }
        if {[dict exists $result $name]} {
            error "summary line $name appears twice"
        }
        dict set result $name $value
    }
    foreach name $counts {
        if {![dict exists $result $name]} {
            error "summary line $name is missing"
        }
    }
    if {$finished != 1} {
        error "the bench did not finish"
    }
    if {[dict get $result checks] == 0} {
        error "the bench made no checks"
    }
    return $result
}

# Run a tool into a log file
proc seq::run_tool {log args} {
    set tool [lindex $args 0]
    if {[auto_execok $tool] eq ""} {
        error "$tool is not installed"
    }
    if {[catch {exec {*}$args >& $log} message]} {
        error "$tool failed ($message), see $log"
    }
}

# Compile and run the bench, then print the figures
proc seq::main {} {
    variable root
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set dir [file normalize $::env(SIGNOFF_DIR)]
    file mkdir $dir
    set sources [list [file join $root rtl hohlo_seq.sv] [file join $root benches hohlo_seq_tb.sv]]
    set image [file join $dir hohlo_seq_tb.vvp]
    set log [file join $dir hohlo_seq_tb.log]
    file delete -force $image $log

    # Compile the RTL with the bench
    puts "seq: compiling [join $sources { and }]"
    run_tool [file join $dir iverilog.log] iverilog -g2012 -o $image {*}$sources

    # Run the bench in the work folder
    puts "seq: running $image"
    cd $dir
    run_tool $log vvp -n $image

    # Read the summary
    set channel [open $log]
    set text [read $channel]
    close $channel
    set result [summary $text]
    puts "seq: [dict get $result checks] checks made"
    foreach name {failures unknown_outputs random_state_violations} {
        puts "$name = [dict get $result $name]"
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch seq::main message]} {
        puts stderr "seq: $message"
        exit 1
    }
    exit 0
}
