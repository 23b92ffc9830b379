# Compression of the quads, transistors against the model

source [file join [file dirname [info script]] model.tcl]

namespace eval compress {
    variable root $model::root

    # Available power of the differential RF source, the first one small
    variable powers {-27.0 2.0 5.0 8.0}
    variable sourceOhms 50.0
    variable rfFrequency 2.45e9
    variable ifFrequency 10e6

    # Window of the gain bench, whole IF periods after the divider starts
    variable start 20e-9
    variable stop 120e-9
}

# EMF peak of one side for an available power in dBm
# The two sides make one source of twice the EMF and twice the resistance,
# whose available power is its EMF squared over 8 times its resistance.
proc compress::emf {power} {
    variable sourceOhms
    set watts [expr {1e-3 * 10.0 ** ($power / 10.0)}]
    expr {sqrt(8.0 * 2.0 * $sourceOhms * $watts) / 2.0}
}

# Write the gain bench with its includes pasted and one EMF level
# Only the amplitude of the two RF sources changes, so the circuit, drive and
# terminations stay those of benches/gain.sp.
proc compress::write_deck {path emf} {
    variable root
    set benches [file join $root benches]
    set channel [open [file join $benches gain.sp]]
    set lines [split [read $channel] \n]
    close $channel

    # Paste the includes
    set cells [join [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)" \
        [lo::hierarchy_text [file join $root circuits lo_chain.sp]]] \n]
    set replacements [list \
        {^\.include\s+\.\./circuits/lo_chain\.sp$} $cells \
        {^\.include\s+fixtures\.inc$} [paste [file join $benches fixtures.inc]] \
        {^\.include\s+lo_drive\.inc$} [paste [file join $benches lo_drive.inc]]]
    foreach {pattern text} $replacements {
        set index [lsearch -regexp $lines $pattern]
        if {$index < 0 || [lsearch -regexp [lrange $lines [expr {$index + 1}] end] $pattern] >= 0} {
            lo::fail "benches/gain.sp must hold exactly one line matching $pattern"
        }
        set lines [lreplace $lines $index $index $text]
    }

    # Set the EMF of both sides
    foreach name {vrfp vrfn} sign {"" -} {
        set pattern "^($name\\s+\\S+\\s+0\\s+sin\\(\\s*0\\s+)(-?\[0-9.eE+-\]+)(\\s+(\\S+)\\s*\\))\\s*\$"
        set index [lsearch -regexp $lines $pattern]
        if {$index < 0 || [lsearch -regexp [lrange $lines [expr {$index + 1}] end] $pattern] >= 0} {
            lo::fail "benches/gain.sp must hold exactly one sine source $name with an offset of 0"
        }
        regexp $pattern [lindex $lines $index] -> head amplitude tail frequency
        if {[lo::spice_number $frequency] != $compress::rfFrequency} {
            lo::fail "benches/gain.sp drives $name at $frequency Hz, $compress::rfFrequency expected"
        }
        lset lines $index "$head$sign[format %.6g $emf]$tail"
    }

    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

# Read an include file with the project root filled in
proc compress::paste {path} {
    variable root
    if {![file isfile $path] || ![file readable $path]} {
        lo::fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [string map [list {$ROOT} $root] $text]
}

# Gain of a gain bench run from the source EMF and from the pins
# The IF gain is the smaller of I and Q, each referred to the differential
# EMF and to the differential RF at the pins, in dB.
proc compress::measure {path emf} {
    variable rfFrequency
    variable ifFrequency
    variable start
    variable stop
    if {!($emf > 0)} {
        lo::fail "EMF $emf V is not positive"
    }
    set data [lo::read_data $path time {rfp rfn ip in qp qn}]
    set time [dict get $data time]
    set rf [lindex [lo::tone $time [lo::difference [dict get $data rfp] [dict get $data rfn]] \
        $rfFrequency $start $stop] 0]
    set inphase [lindex [lo::tone $time [lo::difference [dict get $data ip] [dict get $data in]] \
        $ifFrequency $start $stop] 0]
    set quadrature [lindex [lo::tone $time [lo::difference [dict get $data qp] [dict get $data qn]] \
        $ifFrequency $start $stop] 0]
    set output [expr {min($inphase, $quadrature)}]
    dict create source_gain_db [lo::db [expr {$output / (2.0 * $emf)}]] \
        conversion_db [lo::db [expr {$output / $rf}]] rf_v $rf if_v $output
}

# Input power where the gain has fallen 1 dB from the first point
# The powers must rise. Between points the compression is interpolated
# linearly in dBm, as the model does.
proc compress::p1db {powers gains} {
    if {[llength $powers] != [llength $gains] || [llength $powers] < 2} {
        lo::fail "[llength $powers] powers and [llength $gains] gains, two or more pairs expected"
    }
    foreach power $powers gain $gains {
        if {![lo::finite $power] || ![lo::finite $gain]} {
            lo::fail "power '$power' or gain '$gain' is not a number"
        }
    }
    set reference [lindex $gains 0]
    set previousPower {}
    foreach power $powers gain $gains {
        set compression [expr {$gain - $reference}]
        if {$previousPower ne ""} {
            if {$power <= $previousPower} {
                lo::fail "powers do not rise at $power dBm"
            }
            if {$compression <= -1.0 && $previousCompression > -1.0} {
                set fraction [expr {(-1.0 - $previousCompression) / ($compression - $previousCompression)}]
                return [expr {$previousPower + $fraction * ($power - $previousPower)}]
            }
        }
        set previousPower $power
        set previousCompression $compression
    }
    lo::fail "the gain never falls 1 dB up to [lindex $powers end] dBm"
}

# Run the transistor sweep and write its points
proc compress::transistor_sweep {} {
    variable powers
    set folder [file join $::env(SIGNOFF_DIR) transistor]
    file mkdir $folder
    set rows {}
    foreach power $powers {
        set emf [emf $power]
        set name [format "gain_%+.1f" $power]
        set deck [file join $folder $name.sp]
        write_deck $deck $emf
        puts [format "compress: transistor gain bench at %+.1f dBm, %.4f V a side" $power $emf]
        set here [pwd]
        file mkdir [file join $folder $name]
        cd [file join $folder $name]
        try {
            if {[catch {exec ngspice -b $deck >& ngspice.log} message]} {
                lo::fail "ngspice failed on the gain bench at $power dBm: $message"
            }
            set log [paste ngspice.log]
            if {[string match -nocase "*simulation(s) aborted*" $log]} {
                lo::fail "ngspice aborted the gain bench at $power dBm"
            }
        } finally {
            cd $here
        }
        set point [measure [file join $folder $name gain.dat] $emf]
        puts [format "compress: gain from the source %.3f dB, from the pins %.3f dB" \
            [dict get $point source_gain_db] [dict get $point conversion_db]]
        lappend rows [dict merge [dict create input_dbm $power emf_v $emf] $point]
    }
    write_points [file join $::env(SIGNOFF_DIR) transistor_compression.csv] $rows
    return $rows
}

# Write the transistor points as a CSV
proc compress::write_points {path rows} {
    set channel [open $path w]
    puts $channel "# Written by scripts/compress.tcl from the gain bench"
    puts $channel "input_dbm,emf_v,rf_amplitude_v,if_amplitude_v,conversion_db,source_gain_db,compression_db"
    set reference [dict get [lindex $rows 0] source_gain_db]
    foreach row $rows {
        puts $channel [format "%.2f,%.5e,%.5e,%.5e,%.4f,%.4f,%.4f" [dict get $row input_dbm] \
            [expr {2.0 * [dict get $row emf_v]}] [dict get $row rf_v] [dict get $row if_v] \
            [dict get $row conversion_db] [dict get $row source_gain_db] \
            [expr {[dict get $row source_gain_db] - $reference}]]
    }
    close $channel
}

# Run the bench when called as a script, not when a test sources it
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    lo::run {
        lassign [model::start] blocks vcoPorts vcoLines coreLines

        # Simulate the model's quad blocks
        model::fixed_blocks $vcoPorts $vcoLines [list $model::gateAmplitude]
        set point [model::operating_point]
        model::switch_block
        model::hold_block $coreLines $point
        model::write_manifest

        # Compress the model's quads
        puts [model::python compress $blocks $::env(SIGNOFF_DIR)]
        set summary [file join $::env(SIGNOFF_DIR) model_compression.json]
        set modelP1db [model::python value $summary p1db_dbm]
        set modelGain [model::python value $summary conversion_db]

        # Compress the transistors
        set rows [compress::transistor_sweep]
        set powers [lmap row $rows {dict get $row input_dbm}]
        set gains [lmap row $rows {dict get $row source_gain_db}]
        set transistorP1db [compress::p1db $powers $gains]
        puts [format "compress: transistor P1dB %.2f dBm, model P1dB %.2f dBm" $transistorP1db $modelP1db]

        lo::figure transistor_p1db_dbm $transistorP1db
        lo::figure model_p1db_dbm $modelP1db
        lo::figure p1db_diff_db [expr {$modelP1db - $transistorP1db}]
        lo::figure transistor_conv_db [dict get [lindex $rows 0] conversion_db]
        lo::figure model_conv_db $modelGain
    }
}
