# Sequencer bench tests

package require tcltest 2.5
tcltest::configure -verbose {pass error}
namespace import tcltest::test

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts seq.tcl]
set cases [file join $root tests cases]
set script [file join $root scripts seq.tcl]
set tclsh [info nameofexecutable]

# Make a scratch folder
set base [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}]
set scratch [file join $base seq-test-[pid]]
file delete -force $scratch
file mkdir $scratch

# Read a case
proc case_text {name} {
    set channel [open [file join $::cases $name]]
    set text [read $channel]
    close $channel
    return $text
}

# Report the message of a failure
proc failure {script} {
    if {[catch {uplevel 1 $script} message]} {
        return "failed: $message"
    }
    return "passed: $message"
}

# Write stand-in tools into their own folder
# The stand-in iverilog exits with its given status, and vvp prints a case
# and exits with its own.
proc fake_tools {name case {compile 0} {run 0}} {
    set bin [file join $::scratch $name bin]
    file mkdir $bin
    set channel [open [file join $bin iverilog] w]
    puts $channel "#!/bin/sh\necho iverilog stand-in\nexit $compile"
    close $channel
    set channel [open [file join $bin vvp] w]
    puts $channel "#!/bin/sh\n/bin/cat [file join $::cases $case]\nexit $run"
    close $channel
    file attributes [file join $bin iverilog] -permissions 0755
    file attributes [file join $bin vvp] -permissions 0755
    return $bin
}

# Run the bench script with a search path
# Returns the exit status and the figure lines.
proc run_script {path {dir ""}} {
    if {$dir ne ""} {
        set command [list env PATH=$path SIGNOFF_DIR=$dir]
    } else {
        set command [list env -u SIGNOFF_DIR PATH=$path]
    }
    lappend command $::tclsh $::script
    set status 0
    if {[catch {exec {*}$command 2>@1} output]} {
        set status 1
    }
    set figures [lsearch -all -inline -regexp [split $output "\n"] { = }]
    return [list $status $figures]
}

test summary-good {a good summary gives each count under its own name} -body {
    set result [seq::summary [case_text seq_good.log]]
    list [dict get $result checks] [dict get $result failures] \
        [dict get $result unknown_outputs] [dict get $result random_state_violations]
} -result {4096 3 7 12}

test summary-order {the counts do not depend on the order of the lines} -body {
    set text [case_text seq_good.log]
    set text [string map {"failures 3\n" "" "random_state_violations 12\n" "random_state_violations 12\nfailures 3\n"} $text]
    set result [seq::summary $text]
    list [dict get $result failures] [dict get $result random_state_violations]
} -result {3 12}

test summary-missing {a summary without unknown_outputs fails} -body {
    failure {seq::summary [case_text seq_missing.log]}
} -result {failed: summary line unknown_outputs is missing}

test summary-garbled {a count line without a number fails} -body {
    failure {seq::summary [case_text seq_garbled.log]}
} -result {failed: garbled summary line: unknown_outputs}

test summary-garbled-forms {a sign, an equals sign, a suffix or a leading space fails} -body {
    set good [case_text seq_good.log]
    lmap line {"failures -3" "failures = 3" "failures 3x" " failures 3" "failures 03"} {
        failure {seq::summary [string map [list "failures 3\n" "$line\n"] $good]}
    }
} -match glob -result {{failed: garbled*} {failed: garbled*} {failed: garbled*} {failed: garbled*} {failed: garbled*}}

test summary-duplicate {a count printed twice fails} -body {
    set text [string map {"failures 3\n" "failures 3\nfailures 0\n"} [case_text seq_good.log]]
    failure {seq::summary $text}
} -result {failed: summary line failures appears twice}

test summary-unfinished {a bench that stops before its last line fails} -body {
    set text [string map {"seq_tb: finished\n" ""} [case_text seq_good.log]]
    failure {seq::summary $text}
} -result {failed: the bench did not finish}

test summary-no-checks {a bench that made no checks fails} -body {
    set text [string map {"checks 4096\n" "checks 0\n"} [case_text seq_good.log]]
    failure {seq::summary $text}
} -result {failed: the bench made no checks}

test summary-empty {an empty log fails} -body {
    failure {seq::summary ""}
} -match glob -result {failed: summary line checks is missing}

test script-figures {the script prints the three figures from a good run} -body {
    set bin [fake_tools good seq_good.log]
    run_script $bin [file join $scratch good run]
} -result {0 {{failures = 3} {unknown_outputs = 7} {random_state_violations = 12}}}

test script-missing-case {a run whose summary lacks a line prints no figures and fails} -body {
    set bin [fake_tools missing seq_missing.log]
    run_script $bin [file join $scratch missing run]
} -result {1 {}}

test script-compile-fails {a failed compile fails} -body {
    set bin [fake_tools compile seq_good.log 1 0]
    run_script $bin [file join $scratch compile run]
} -result {1 {}}

test script-run-fails {a simulator that exits non-zero fails} -body {
    set bin [fake_tools simulate seq_good.log 0 1]
    run_script $bin [file join $scratch simulate run]
} -result {1 {}}

test script-no-tools {a missing iverilog fails} -body {
    set empty [file join $scratch empty]
    file mkdir $empty
    run_script $empty [file join $scratch empty run]
} -result {1 {}}

test script-no-folder {a run without SIGNOFF_DIR fails} -body {
    set bin [fake_tools folder seq_good.log]
    run_script $bin
} -result {1 {}}

# Count and clean up
set passed $tcltest::numTests(Passed)
set failed [expr {$tcltest::numTests(Failed) + $tcltest::numTests(Skipped)}]
tcltest::cleanupTests
file delete -force $scratch
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
