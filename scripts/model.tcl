# Model against transistors

source [file join [file dirname [info script]] tank.tcl]

namespace eval model {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable program [file join $root model hohlo_model.py]
    variable manifest {}

    # Tank analysis frequency and drive amplitudes, differential peak
    variable tankFrequency 4.88e9
    variable amplitudes {0.2 0.4 0.6 0.8 1.0 1.2}

    # Control voltages of the tuning map
    variable controls {0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4 1.5 1.6}

    # Varactor ramp, past the control range by more than the largest gate swing
    variable rampMargin 1.0
    variable rampRate 20e6

    # LO of the quad blocks, and the tank swing whose run records the quad gate
    variable loFrequency 2.44e9
    variable gateAmplitude 0.6

    # Comparison point
    variable compareControl 0.9
    variable target 2.44e9
    variable startAmplitude 0.2

    # Phase-noise estimates, offset and Leeson's excess noise factor, which is assumed
    variable noiseOffset 1e6
    variable excessNoise 2.0

    # Tank noise sweep with the tail off, points and range
    variable resonancePoints 101
    variable resonanceLow 4e9
    variable resonanceHigh 6e9
}

# Read one subcircuit of the sign-off netlist as element lines
# Continuation lines are joined, and comments and blank lines are dropped.
proc model::subckt_lines {path name} {
    if {![file isfile $path] || ![file readable $path]} {
        lo::fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set joined {}
    foreach line [split $text \n] {
        regsub {\s\$.*$} $line {} line
        if {[regexp {^\+(.*)$} $line -> rest]} {
            if {![llength $joined]} {
                lo::fail "$path: continuation line before any element"
            }
            lset joined end "[lindex $joined end] $rest"
        } else {
            lappend joined $line
        }
    }
    set inside 0
    set found 0
    set lines {}
    foreach line $joined {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq [string tolower $name]}]
            if {$inside} {
                incr found
                set ports [lrange $words 2 end]
            }
            continue
        }
        if {$first eq ".ends"} {
            set inside 0
            continue
        }
        if {!$inside || $first eq "" || [string index $first 0] in {* $ .}} {
            continue
        }
        lappend lines [join $words " "]
    }
    if {$found != 1} {
        lo::fail "$path holds $found subcircuits named $name, 1 expected"
    }
    if {![llength $lines]} {
        lo::fail "$path: subcircuit $name is empty"
    }
    list [lmap port $ports {string tolower $port}] $lines
}

# Test whether an element line names one of the nets
proc model::touches {line nets} {
    foreach word [lrange [split $line] 1 end] {
        if {[string first = $word] >= 0} {
            continue
        }
        if {[string tolower $word] in $nets} {
            return 1
        }
    }
    return 0
}

# Nets of an element line, parameters and model names left out
proc model::line_nets {line} {
    set nets {}
    foreach word [lrange [split $line] 1 end] {
        if {[string first = $word] >= 0 || [string match -nocase sky130_* $word]} {
            continue
        }
        if {[string is double -strict $word] || [regexp -nocase {^[0-9.]+[a-z]*$} $word]} {
            continue
        }
        lappend nets [string tolower $word]
    }
    return $nets
}

# Pick the lines that touch any of the nets, or none of them
proc model::select {lines nets {keep 1}} {
    set nets [lmap net $nets {string tolower $net}]
    set picked {}
    foreach line $lines {
        if {[touches $line $nets] == $keep} {
            lappend picked $line
        }
    }
    return $picked
}

# Write a subcircuit from picked lines
# An extracted netlist couples each net to its neighbours, so a capacitor can
# reach a net that no other line of the block holds. Its far end goes to VSS,
# where it still loads the block, in place of a floating node.
proc model::group {name ports lines} {
    if {![llength $lines]} {
        lo::fail "no netlist lines for block $name"
    }
    set known [lmap port $ports {string tolower $port}]
    foreach line $lines {
        if {![string match -nocase c* $line]} {
            lappend known {*}[line_nets $line]
        }
    }
    set body {}
    foreach line $lines {
        if {[string match -nocase c* $line]} {
            set words [split $line]
            foreach index {1 2} {
                if {[string tolower [lindex $words $index]] ni $known} {
                    if {"vss" ni $known} {
                        lo::fail "block $name has a capacitor to [lindex $words $index] and no vss port to tie it to"
                    }
                    lset words $index vss
                }
            }
            set line [join $words]
        }
        lappend body $line
    }
    return ".subckt $name [join $ports { }]\n[join $body \n]\n.ends $name\n"
}

# Add a data file to the manifest
proc model::record {args} {
    variable manifest
    lappend manifest [join $args " "]
}

# Run one block deck in the block folder
proc model::simulate {name text} {
    set folder [file join $::env(SIGNOFF_DIR) model_blocks]
    file mkdir $folder
    set deck [file join $folder $name.sp]
    set channel [open $deck w]
    puts $channel $text
    close $channel
    set log [file join $folder $name.log]
    puts "model: simulating block $name"
    set here [pwd]
    cd $folder
    try {
        if {[catch {exec ngspice -b $deck >& $log} message]} {
            lo::fail "ngspice failed on block $name: $message"
        }
    } finally {
        cd $here
    }
    set channel [open $log]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|aborted|too small|singular matrix} $line]} {
            lo::fail "ngspice reported '[string trim $line]' on block $name (see $log)"
        }
    }
}

# Deck start with the corner's models and cells
proc model::deck_head {title} {
    return "HOHLO model block, $title\n.include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
}

# Control section start
proc model::control_head {} {
    return ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
}

# Write the chain with the tank's fixed part, its ends driven by a sine
proc model::fixed_deck {vcoPorts fixed title half} {
    variable root
    variable tankFrequency
    set vdd $::env(SIGNOFF_VDD)
    set chain [lo::hierarchy_text [file join $root circuits lo_chain.sp]]
    set text [deck_head $title]
    append text $chain \n [group model_fixed $vcoPorts $fixed] \n
    append text [string map [list @VDD@ $vdd @HALF@ $half @F@ $tankFrequency] [string map [list \
        @SUPPLY@ [string trimright $tank::supplyLines] @CHAIN@ [string trimright $tank::chainLines]] {
@SUPPLY@

* Enables, divider released after 2 ns
vbias_en bias_en 0 @VDD@
vvco_en vco_en 0 @VDD@
vdiv_rst div_rst 0 pwl(0 @VDD@ 2n @VDD@ 2.1n 0)
vctrl vctrl 0 0.9
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0

* Drive the tank nodes around the VCO rail in place of the coil
vtp tp vddv dc 0 sin(0 @HALF@ @F@)
vtn tn vddv dc 0 sin(0 -@HALF@ @F@)

xv vddv 0 tp tn nbias vctrl vvar1 vvar2 b0 b1 b2 model_fixed
@CHAIN@
}]]
    return $text
}

# Find the varactor sections of the vco
# A varactor is a MOSFET whose drain and source share its channel net. Its
# gate is coupled to TP or TN by a MIM and tied to VCTRL by one resistor, and
# the two gates on one channel net form a section. An extracted varactor is
# one device a finger, and its fingers share the gate. A MOS capacitor whose gate
# meets neither a tank MIM nor a resistor to VCTRL is left to the fixed part.
# The sections come back as a dict of channel net to side to gate net.
proc model::varactor_sections {vcoLines} {
    set sections [dict create]
    foreach line $vcoLines {
        set words [split [string tolower $line]]
        lassign $words name drain gate source
        if {[string index $name 0] ne "x" || ![string match sky130_fd_pr__?fet_* [lindex $words 5]]
                || $drain ne $source} {
            continue
        }

        # Find the gate's tank side and resistors
        set tanks {}
        set ties {}
        foreach other $vcoLines {
            set fields [split [string tolower $other]]
            set ends [lrange $fields 1 2]
            if {$gate ni $ends} {
                continue
            }
            set far [lindex $ends [expr {[lindex $ends 0] eq $gate}]]
            if {[string match sky130_fd_pr__cap_mim_* [lindex $fields 3]] && $far in {tp tn}} {
                if {$far ni $tanks} {
                    lappend tanks $far
                }
            } elseif {[string match sky130_fd_pr__res_* [lindex $fields 4]]} {
                lappend ties $far
            }
        }
        if {![llength $tanks] && "vctrl" ni $ties} {
            continue
        }

        # Check the coupling and the tie
        if {[llength $tanks] != 1} {
            lo::fail "varactor $name: gate $gate is coupled to [llength $tanks] tank nodes, 1 expected"
        }
        if {[llength $ties] != 1} {
            lo::fail "varactor $name: gate $gate has [llength $ties] resistors, 1 expected"
        }
        if {[lindex $ties 0] ne "vctrl"} {
            lo::fail "varactor $name: gate $gate is tied to [lindex $ties 0], vctrl expected"
        }
        set side [expr {$tanks eq "tp" ? "p" : "n"}]
        if {[dict exists $sections $drain $side] && [dict get $sections $drain $side] ne $gate} {
            lo::fail "varactor channel $drain holds two gates on side $side\
                ([dict get $sections $drain $side] and $gate)"
        }
        dict set sections $drain $side $gate
    }
    if {![dict size $sections]} {
        lo::fail "the vco holds no varactor, a MOSFET on one channel net with its gate coupled to the tank"
    }
    dict for {channel gates} $sections {
        if {[dict size $gates] != 2} {
            lo::fail "varactor channel $channel has a gate on side [dict keys $gates] alone"
        }
    }
    return $sections
}

# Fixed-part lines of the vco, the pair, fixed capacitors and wiring
# Every varactor gate is left out, but a level decoupling that touches no gate stays.
proc model::fixed_lines {vcoLines sections} {
    set gates {}
    dict for {channel pair} $sections {
        lappend gates {*}[dict values $pair]
    }
    select $vcoLines [list {*}$gates bandp0 bandn0 bandp1 bandn1 bandp2 bandn2] 0
}

# Control lines that write the chain's operating point
# A channel net inside the vco is read through the fixed part's instance.
proc model::operating_control {vcoPorts sections} {
    record operating operating.dat
    set text "op\nlet vvar1 = v(vvar1)\nlet vvar2 = v(vvar2)\nlet vddv = v(vddv)\nlet vb = v(xdut.vb)\n"
    append text "let nbias = v(nbias)\nlet tail = -(i(vtp) + i(vtn))\n"
    set names {vvar1 vvar2 vddv vb nbias tail}
    foreach channel [dict keys $sections] {
        if {$channel eq "vss"} {
            append text "let channel_vss = 0\n"
        } else {
            set node [expr {$channel in $vcoPorts ? $channel : "xv.$channel"}]
            append text "let channel_$channel = v($node)\n"
        }
        lappend names channel_$channel
    }
    append text "wrdata operating.dat $names\n"
}

# Simulate the tank's fixed part at each drive amplitude
# The pair, fixed capacitors and wiring are the vco lines that touch neither
# the varactor gates nor the band nodes. They run with the whole LO chain, so
# the buffer sees its own divider load and the bias is the corner's own.
# The run at the gate amplitude also records the I quad's gate net, so the
# quads see the drawn drivers' own pulses, which rise slower and peak lower
# than those of an ideal square driver.
proc model::fixed_blocks {vcoPorts vcoLines {amplitudes {}}} {
    variable gateAmplitude
    if {![llength $amplitudes]} {
        set amplitudes $model::amplitudes
    }
    if {$gateAmplitude ni $amplitudes} {
        lo::fail "the fixed-part runs at $amplitudes V leave out the gate amplitude $gateAmplitude V"
    }
    set sections [varactor_sections $vcoLines]
    set fixed [fixed_lines $vcoLines $sections]
    set first 1
    foreach amplitude $amplitudes {
        set name [format "fixed_%.1f" $amplitude]
        set text [fixed_deck $vcoPorts $fixed "tank without varactors and band bank, $amplitude V" \
            [expr {$amplitude / 2.0}]]
        append text [control_head]
        if {$first} {
            append text [operating_control $vcoPorts $sections]
        }
        set gate [expr {$amplitude == $gateAmplitude}]
        append text "save i(vtp) i(vtn) v(tp) v(tn)[expr {$gate ? { v(xdut.xc.gi)} : {}}]\ntran 2p 12n 0 2p\n"
        append text "let current = -(i(vtp) - i(vtn)) / 2\nlet voltage = v(tp) - v(tn)\n"
        append text "wrdata $name.dat current voltage\n"
        if {$gate} {
            append text "let gate = v(xdut.xc.gi)\nwrdata gate.dat gate\n"
            record gate gate.dat
        }
        append text "quit 0\n.endc\n.end\n"
        simulate $name $text
        record fixed $amplitude $name.dat
        set first 0
    }
}

# Read the operating point of the chain
# The op plot is written as one row under its vector names, and the varactor
# channel levels follow the fixed names as channel_NET.
proc model::operating_point {} {
    set point [lo::read_row [file join $::env(SIGNOFF_DIR) model_blocks operating.dat] {vvar1 vvar2 vddv vb nbias tail}]
    puts [format "model: VVAR1 %.4f V, VVAR2 %.4f V, VDDV %.4f V, VB %.4f V, tail %.3f mA" \
        [dict get $point vvar1] [dict get $point vvar2] [dict get $point vddv] [dict get $point vb] \
        [expr {[dict get $point tail] * 1e3}]]
    dict for {name value} $point {
        if {[regexp {^channel_(.+)$} $name -> net]} {
            puts [format "model: varactor channel %s at %.4f V" $net $value]
        }
    }
    return $point
}

# Channel level of a varactor section at the operating point
proc model::channel_level {point channel} {
    if {![dict exists $point channel_$channel]} {
        lo::fail "the operating point holds no level for varactor channel $channel"
    }
    return [dict get $point channel_$channel]
}

# Source that holds a channel net at its level, none for VSS
proc model::channel_hold {channel level} {
    if {$channel eq "vss"} {
        return ""
    }
    return "vchannel $channel 0 $level\n"
}

# Simulate the varactors, their coupling and their loss
# Each section and side runs on its own, with the channel at its level. The
# charge curve drives the gate, the coupling capacitor's tank end and VCTRL
# together, so only the varactor carries current. That curve does not depend
# on the control voltage, so one ramp a side spans every control voltage and
# the largest gate swing.
proc model::varactor_blocks {vcoPorts vcoLines point} {
    variable controls
    variable tankFrequency
    variable rampMargin
    variable rampRate
    set vddv [dict get $point vddv]
    set portNodes [port_nodes $vcoPorts]
    set sorted [lsort -real $controls]
    set low [expr {[lindex $sorted 0] - $rampMargin}]
    set high [expr {[lindex $sorted end] + $rampMargin}]
    set rampTime [format %.6g [expr {($high - $low) / $rampRate}]]
    dict for {channel gates} [varactor_sections $vcoLines] {
        set level [channel_level $point $channel]
        set hold [channel_hold $channel $level]
        foreach side {p n} tank {tp tn} {
            set gate [dict get $gates $side]
            set name ${channel}_$side
            set ports [list {*}$vcoPorts $gate]
            if {$channel ni $vcoPorts} {
                lappend ports $channel
            }
            set sub [group model_var_$name $ports [select $vcoLines [list $gate]]]
            set driven [list $tank $channel vctrl]

            # Charge against gate voltage
            set nodes [port_nodes $ports [list $tank gate vctrl gate $gate gate]]
            set text [deck_head "varactor charge, channel $channel, side $side"]
            append text $sub "\nxvar [join $nodes { }] model_var_$name\n"
            append text "vgate gate 0 pwl(0 $low $rampTime $high)\n" $hold
            append text [fill_ports $portNodes $driven $vddv]
            append text [control_head] "save i(vgate) v(gate)\ntran 0.05n $rampTime 0 0.05n\n"
            append text "let current = -i(vgate)\nlet voltage = v(gate)\nwrdata varactor_$name.dat voltage current\n"
            append text "quit 0\n.endc\n.end\n"
            simulate varactor_$name $text
            record varactor $channel $side varactor_$name.dat

            # Coupling capacitor alone, gate and VCTRL grounded
            set nodes [port_nodes $ports [list $gate 0 vctrl 0]]
            set text [deck_head "varactor coupling, channel $channel, side $side"]
            append text $sub "\nxvar [join $nodes { }] model_var_$name\n"
            append text "vtank $tank 0 dc 0 ac 1\n" $hold
            append text [fill_ports $portNodes $driven $vddv]
            append text [control_head] "ac lin 1 $tankFrequency $tankFrequency\n"
            append text "let admittance = -i(vtank)\nwrdata coupling_$name.dat admittance\nquit 0\n.endc\n.end\n"
            simulate coupling_$name $text
            record coupling $channel $side coupling_$name.dat

            # Small-signal admittance, gate at each control voltage
            set nodes [port_nodes $ports [list $gate g]]
            set text [deck_head "varactor admittance, channel $channel, side $side"]
            append text $sub "\nxvar [join $nodes { }] model_var_$name\n"
            append text "vtank $tank 0 dc $vddv ac 1\nvctrl vctrl 0 0.9\n" $hold
            append text [fill_ports $portNodes $driven $vddv]
            append text [control_head]
            foreach control $controls {
                set file [format "varactor_ac_%s_%.2f.dat" $name $control]
                append text "alter vctrl dc = $control\nac lin 1 $tankFrequency $tankFrequency\n"
                append text "let admittance = -i(vtank)\nwrdata $file admittance\n"
                record varactor_ac $channel $side $control $file
            }
            append text "quit 0\n.endc\n.end\n"
            simulate varactor_ac_$name $text
        }
    }
}

# Deck nodes of subcircuit ports
# VSS is ground, and a port named in the map takes its node.
proc model::port_nodes {ports {map {}}} {
    lmap port $ports {
        if {[dict exists $map $port]} {
            dict get $map $port
        } elseif {$port eq "vss"} {
            string cat 0
        } else {
            set port
        }
    }
}

# Hold the remaining ports of a block at their DC levels
proc model::fill_ports {ports driven vddv} {
    set text {}
    foreach port $ports {
        if {$port in $driven || $port eq "0"} {
            continue
        }
        set level [expr {$port in {vddv vdd vddd rstb} ? $vddv : 0.0}]
        append text "vhold_$port $port 0 $level\n"
    }
    return $text
}

# Simulate each band bit on and off
proc model::band_blocks {vcoPorts vcoLines point} {
    variable tankFrequency
    set vddv [dict get $point vddv]
    set vdd $::env(SIGNOFF_VDD)
    set portNodes [lmap port $vcoPorts {expr {$port eq "vss" ? "0" : $port}}]
    foreach side {p n} tank {tp tn} {
        foreach bit {0 1 2} {
            set node band$side$bit
            set sub [group model_band_$side$bit [list {*}$vcoPorts $node] [select $vcoLines [list $node]]]
            set text [deck_head "band bit $bit, side $side"]
            append text $sub "\nxband [join $portNodes { }] $node model_band_$side$bit\n"
            append text "vtank $tank 0 dc $vddv ac 1\nvbit b$bit 0 0\n"
            append text [fill_ports $portNodes [list $tank b$bit] $vddv]
            append text [control_head]
            foreach state {on off} level [list $vdd 0] {
                set file band_$side${bit}_$state.dat
                append text "alter vbit dc = $level\nac lin 1 $tankFrequency $tankFrequency\n"
                append text "let admittance = -i(vtank)\nwrdata $file admittance\n"
                record band $side $bit $state $file
            }
            append text "quit 0\n.endc\n.end\n"
            simulate band_$side$bit $text
        }
    }
}

# Simulate the coil between its ends, centre tap grounded
proc model::coil_block {} {
    set text [deck_head "coil"]
    append text "xl p n 0 coil\nvp p 0 dc 0 ac 0.5\nvn n 0 dc 0 ac 0.5 180\n"
    append text [control_head] "ac lin 31 3.5e9 6.5e9\n"
    append text "let admittance = -(i(vp) - i(vn)) / 2\nwrdata coil.dat admittance\nquit 0\n.endc\n.end\n"
    simulate coil $text
    record coil coil.dat
}

# Simulate one quad switch's channel conductance
# The channel is held 10 mV wide around a common level. The switch has the
# width and length of circuits/quad.sp but no junction area, so the table holds
# channel current alone and stays valid below ground, where the pins' own
# junctions would start to conduct. That junction conduction is left out,
# because a tt run of the switch with both ends at -0.5 V, about the pins' swing
# near P1dB, gives 0.1 uA.
proc model::switch_block {} {
    variable root
    set channel [open [file join $root circuits quad.sp]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+sky130_fd_pr__nfet_01v8\s+(.*)$} $text -> size]
            || ![regexp {\mw=(\S+)} $size -> width] || ![regexp {\ml=(\S+)} $size -> length]} {
        lo::fail "circuits/quad.sp holds no nfet_01v8 switch with a width and length"
    }
    set text [deck_head "quad switch"]
    append text "xsw d g s 0 sky130_fd_pr__nfet_01v8 w=$width l=$length\n"
    append text "vg g 0 0\nvcm cm 0 0\nvhd d cm 0.005\nvhs cm s 0.005\n"
    append text [control_head] "dc vg -1.4 3.2 0.02 vcm -1.4 2.0 0.05\n"
    append text "let gate = v(g)\nlet channel = v(cm)\nlet conductance = -(i(vhd) + i(vhs)) / 2 / 0.01\n"
    append text "wrdata switch.dat gate channel conductance\nquit 0\n.endc\n.end\n"
    simulate switch $text
    record switch switch.dat
}

# Simulate the drawn IF node with the switches off
proc model::hold_block {coreLines point} {
    set lines [select $coreLines {ip}]
    set nets [net_list $lines ip]
    set text [deck_head "IF hold node"]
    append text [group model_hold [list {*}$nets ip] $lines]
    append text "\nxhold [join [lmap net $nets {expr {$net eq "vss" ? "0" : $net}}] { }] h model_hold\n"
    append text "vif h 0 dc 0 ac 1\n"
    append text [hold_nets $nets {vss} $point]
    append text [control_head] "ac lin 1 10e6 10e6\nlet admittance = -i(vif)\nwrdata hold.dat admittance\nquit 0\n.endc\n.end\n"
    simulate hold $text
    record hold hold.dat
}

# Hold the nets of a core block at their DC levels
# VB takes the chain's operating point, the supply and RSTB sit at VDD, and
# every other net at VSS.
proc model::hold_nets {nets skip point} {
    set vdd $::env(SIGNOFF_VDD)
    set text {}
    foreach net $nets {
        if {$net in $skip} {
            continue
        }
        if {$net eq "vb"} {
            append text "vhold_vb vb 0 [dict get $point vb]\n"
        } else {
            set level [expr {$net in {vddd rstb} ? $vdd : 0.0}]
            append text "vhold_$net $net 0 $level\n"
        }
    }
    return $text
}

# Every net of some lines but one, in order of first use
proc model::net_list {lines skip} {
    set nets {}
    foreach line $lines {
        foreach net [line_nets $line] {
            if {$net ne $skip && $net ni $nets} {
                lappend nets $net
            }
        }
    }
    return $nets
}

# Write the manifest of block data
proc model::write_manifest {} {
    variable manifest
    variable tankFrequency
    variable loFrequency
    set channel [open [file join $::env(SIGNOFF_DIR) model_blocks manifest.txt] w]
    puts $channel "setting corner $::env(SIGNOFF_CORNER)"
    puts $channel "setting vdd $::env(SIGNOFF_VDD)"
    puts $channel "setting tank_frequency $tankFrequency"
    puts $channel "setting lo_frequency $loFrequency"
    foreach line $manifest {
        puts $channel $line
    }
    close $channel
}

# Run the Python model and return its printed value
proc model::python {args} {
    variable program
    if {[catch {exec python3 $program {*}$args 2>@ stderr} output]} {
        lo::fail "model failed: $output"
    }
    return $output
}

# Run the transistor tank and check that it started
# The amplitude is read from the run's own waveform before any frequency, so
# a tank that never started is reported as such and not as a missing edge.
# A run that leaves no waveform fails here unless the tank run failed first.
proc model::transistor_tank {code control} {
    variable startAmplitude
    if {![info exists tank::window]} {
        lo::fail "the tank bench defines no measurement window (tank::window)"
    }
    set name [tank::run_name $code $control]
    set failed [catch {tank::measure $code $control 1} result options]
    set data [file join $::env(SIGNOFF_DIR) $name tune.dat]
    if {![file isfile $data] && !$failed} {
        lo::fail "the tank run left no waveform $data"
    }
    if {[file isfile $data]} {
        set waveform [lo::read_data $data time {tank}]
        set time [dict get $waveform time]
        set stop [lindex $time end]
        set swing [lo::swing $time [dict get $waveform tank] [expr {$stop - $tank::window}] $stop]
        set amplitude [expr {$swing / 2.0}]
        puts [format "model: transistor tank amplitude %.3f V" $amplitude]
        if {!($amplitude >= $startAmplitude)} {
            lo::fail [format "tank amplitude %.3f V is below %.2f V, so the VCO did not start" \
                $amplitude $startAmplitude]
        }
    }
    if {$failed} {
        return -options $options $result
    }
    return $result
}

# Start a bench that runs the model's blocks
# The block folder is emptied, and the tank and the core are split from the
# sign-off netlist. Returns the folder, the vco's ports and lines, and the
# core's lines.
proc model::start {} {
    lo::command_start {SIGNOFF_VDD SIGNOFF_CORNER}
    lo::environment SIGNOFF_VDD
    set blocks [file join $::env(SIGNOFF_DIR) model_blocks]
    file delete -force $blocks
    file mkdir $blocks
    lassign [subckt_lines $::env(SIGNOFF_NETLIST) vco] vcoPorts vcoLines
    lassign [subckt_lines $::env(SIGNOFF_NETLIST) lo_core] corePorts coreLines
    return [list $blocks $vcoPorts $vcoLines $coreLines]
}

# Write the chain at its running operating point
# The circuit is the tuning run's, with the divider released, so the level
# filters are in place, and VCTRL carries the AC unit that .noise asks of its
# input source. The vco's ports take their own nodes unless the map names one.
proc model::chain_deck {title code control vcoPorts {map {}}} {
    variable root
    set vdd $::env(SIGNOFF_VDD)
    set text [deck_head $title]
    append text [lo::hierarchy_text [file join $root circuits lo_chain.sp]] \n
    append text [string map [list @VDD@ $vdd] [string trimright $tank::supplyLines]] \n\n
    append text [tank::input_lines $code $vdd "dc $control ac 1" 0] \n
    append text "\n* Tank, chain and RF terminations\n"
    append text "xv [join [port_nodes $vcoPorts $map] { }] vco\nxl tp tn vddv coil\n"
    append text [string trimright $tank::chainLines] \n [tank::extra_lines] \n
    append text "\n* Select the sparse solver, since KLU breaks .noise\n"
    append text "* The header sets KLU, and the later option line wins.\n.options sparse\n"
    return $text
}

# Check that a block ran on the sparse solver
proc model::check_sparse {name} {
    set path [file join $::env(SIGNOFF_DIR) model_blocks $name.log]
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![string match "*Using SPARSE*" $text] || [string match "*Using KLU*" $text]} {
        lo::fail "block $name did not run on the sparse solver, so its .noise cannot be trusted (see $path)"
    }
}

# Probe whose voltage is the LO's frequency deviation
# Each section moves the LO by its gain times the mean of its two gates less
# its channel. The probe loads nothing.
proc model::deviation_probe {sections gains vcoPorts} {
    set terms {}
    dict for {channel gates} $sections {
        if {![dict exists $gains $channel] || ![lo::finite [dict get $gains $channel]]} {
            lo::fail "no LO gain for varactor section $channel"
        }
        set bias [format "v(xv.%s)+v(xv.%s)" [dict get $gates p] [dict get $gates n]]
        if {$channel ne "vss"} {
            set node [expr {$channel in $vcoPorts ? $channel : "xv.$channel"}]
            append bias "-2*v($node)"
        }
        lappend terms [format "%.6e*(%s)" [expr {[dict get $gains $channel] / 2.0}] $bias]
    }
    return "bfm fm 0 v = [join $terms { + }]\n"
}

# Read a one-point ASCII raw file as a dict of vector to value
proc model::read_raw {path} {
    if {![file isfile $path] || ![file readable $path]} {
        lo::fail "cannot read $path"
    }
    set channel [open $path]
    set lines [split [string trimright [read $channel]] \n]
    close $channel

    # Find the counts and the two lists
    set count [lsearch -inline -regexp $lines {^No\. Variables:}]
    set points [lsearch -inline -regexp $lines {^No\. Points:}]
    set start [lsearch -exact $lines Variables:]
    set stop [lsearch -exact $lines Values:]
    if {![regexp {^No\. Variables:\s*(\d+)\s*$} $count -> count] || ![regexp {^No\. Points:\s*1\s*$} $points]
            || $start < 0 || $stop < $start} {
        lo::fail "$path is not a one-point raw file with its variables and values"
    }
    set names [lrange $lines [expr {$start + 1}] [expr {$stop - 1}]]
    set numbers [lrange $lines [expr {$stop + 1}] end]
    if {[llength $names] != $count || [llength $numbers] != $count} {
        lo::fail "$path: [llength $names] names and [llength $numbers] values, $count expected"
    }

    # Pair each name with its value
    set result [dict create]
    for {set index 0} {$index < $count} {incr index} {
        set fields [regexp -all -inline {\S+} [lindex $names $index]]
        set value [lindex [regexp -all -inline {\S+} [lindex $numbers $index]] end]
        if {[llength $fields] != 3 || [lindex $fields 0] ne $index || ![lo::finite $value]} {
            lo::fail "$path: cannot read variable $index\
                ('[string trim [lindex $names $index]]' = '[string trim [lindex $numbers $index]]')"
        }
        dict set result [lindex $fields 1] $value
    }
    return $result
}

# Output noise of each device, its generators left out
# A generator's vector extends its device's name after a dot or an
# underscore. The devices must add in power to the total.
proc model::noise_devices {contributions path} {
    if {![dict exists $contributions onoise_spectrum]} {
        lo::fail "$path holds no onoise_spectrum"
    }
    set devices [dict create]
    set power 0.0
    dict for {name value} $contributions {
        if {![string match onoise* $name] || $name eq "onoise_spectrum"} {
            continue
        }
        set generator 0
        foreach index [regexp -all -indices -inline {[._]} $name] {
            if {[dict exists $contributions [string range $name 0 [expr {[lindex $index 0] - 1}]]]} {
                set generator 1
                break
            }
        }
        if {!$generator} {
            dict set devices $name $value
            set power [expr {$power + $value ** 2}]
        }
    }
    set total [dict get $contributions onoise_spectrum]
    if {!($total > 0) || abs(sqrt($power) / $total - 1.0) > 0.01} {
        lo::fail [format "%s: the devices add to %.4g, the total is %.4g" $path [expr {sqrt($power)}] $total]
    }
    return $devices
}

# Instance path of a device's noise vector
proc model::noise_instance {name} {
    if {[regexp {^onoise[._][a-z]\.(.+)$} $name -> path] || [regexp {^onoise_(.+)$} $name -> path]} {
        return $path
    }
    lo::fail "'$name' is not a device noise vector"
}

# Split the output noise into groups of instances
# Each group is a dict entry of a name to instance prefixes, and the devices
# that no group names fall in rest. Returns each group's density, the rest's
# and the total, added in power.
proc model::noise_groups {devices groups} {
    set power [dict create rest 0.0 total 0.0]
    dict for {group prefixes} $groups {
        dict set power $group 0.0
    }
    dict for {name value} $devices {
        set path [noise_instance $name]
        set owner rest
        dict for {group prefixes} $groups {
            foreach prefix $prefixes {
                if {$path eq $prefix || [string match $prefix.* $path]} {
                    set owner $group
                }
            }
        }
        dict set power $owner [expr {[dict get $power $owner] + $value ** 2}]
        dict set power total [expr {[dict get $power total] + $value ** 2}]
    }
    dict map {group value} $power {expr {sqrt($value)}}
}

# Simulate the chain's noise at the chosen code and control
# The first run takes the LO's frequency deviation at the offset, with each
# device's share. The second takes the tank's differential noise with the
# pair's tail off, so the tank is passive and peaks at 4kT Rp at resonance.
# The tail's gate is reached through a 0 V source, which then cancels NBIAS.
proc model::noise_block {code control sections gains vcoPorts} {
    variable noiseOffset
    variable resonancePoints
    variable resonanceLow
    variable resonanceHigh
    set text [chain_deck "chain noise, band code $code, VCTRL $control V" $code $control $vcoPorts {nbias tail_gate}]
    append text "vtail tail_gate nbias dc 0\n"
    append text "\n* Frequency deviation of the LO\n" [deviation_probe $sections $gains $vcoPorts]

    # Take the LO's deviation with each device's share
    append text [control_head] "noise v(fm) vctrl lin 1 $noiseOffset $noiseOffset 1\n"
    append text "set filetype=ascii\nwrite bias_noise.raw\n"

    # Turn the tail off and check its gate
    append text "op\nlet off = -v(nbias)\nalter vtail dc = \$&off\n"
    append text "op\nlet gate = v(tail_gate)\nwrdata tail_off.dat gate\n"

    # Take the tank's differential noise
    # Its spectrum is plot noise2, the first run's being noise1. Any other
    # plot holds one frequency, which the reader refuses.
    append text "noise v(tp,tn) vctrl lin $resonancePoints $resonanceLow $resonanceHigh\n"
    append text "setplot noise2\nwrdata tank_noise.dat onoise_spectrum\nquit 0\n.endc\n.end\n"
    simulate noise $text
    check_sparse noise
}

# Split the bias network's FM noise by its sources
# Returns the LO's deviation density in Hz/rtHz, in all, from the VVAR1 and
# VVAR2 lines, from the gate resistors, from the VCTRL source and from the
# rest. The VCTRL source stands for the loop filter, which is not the VCO's.
proc model::bias_noise {sections vcoLines} {
    variable root
    set path [file join $::env(SIGNOFF_DIR) model_blocks bias_noise.raw]
    set devices [noise_devices [read_raw $path] $path]

    # Name the gate resistors
    set gates {}
    dict for {channel pair} $sections {
        lappend gates {*}[dict values $pair]
    }
    set resistors {}
    foreach line [select $vcoLines $gates] {
        if {[string match -nocase *sky130_fd_pr__res_* $line]} {
            lappend resistors xv.[string tolower [lindex [split $line] 0]]
        }
    }

    # Name the bias block and its reference current, which set the levels
    lassign [subckt_lines [file join $root circuits lo_chain.sp] lo_chain] chainPorts chainLines
    set levels {}
    foreach line $chainLines {
        if {[string tolower [lindex [line_nets $line] end]] eq "bias"} {
            lappend levels xdut.[string tolower [lindex [split $line] 0]]
        }
    }
    if {[llength $levels] != 1} {
        lo::fail "the chain holds [llength $levels] bias blocks, 1 expected"
    }
    foreach line [split $tank::supplyLines \n] {
        if {[string match -nocase x* $line]} {
            lappend levels [string tolower [lindex [split $line] 0]]
        }
    }

    # Check that every gate resistor makes noise
    foreach resistor $resistors {
        set found 0
        dict for {name value} $devices {
            if {[string match $resistor.* [noise_instance $name]] && $value > 0} {
                set found 1
            }
        }
        if {!$found} {
            lo::fail "gate resistor $resistor makes no noise in .noise"
        }
    }
    noise_groups $devices [dict create lines $levels gates $resistors control rctrl]
}

# Read the tank's noise peak with the tail off
# Returns the peak's frequency and power density.
proc model::tank_noise {} {
    variable resonancePoints
    set folder [file join $::env(SIGNOFF_DIR) model_blocks]
    set gate [dict get [lo::read_row [file join $folder tail_off.dat] gate] gate]
    if {!(abs($gate) < 1e-3)} {
        lo::fail "the tail's gate sits at $gate V in the tank noise run, 0 V expected"
    }
    set data [lo::read_data [file join $folder tank_noise.dat] frequency onoise_spectrum]
    if {[llength [dict get $data frequency]] != $resonancePoints} {
        lo::fail "tank_noise.dat holds [llength [dict get $data frequency]] frequencies, $resonancePoints expected"
    }
    noise_peak [dict get $data frequency] [dict get $data onoise_spectrum]
}

# Peak of a noise density sweep
# A parabola through the largest power density and its neighbours gives the
# peak's frequency and power density. A peak at either end fails.
proc model::noise_peak {frequencies densities} {
    if {[llength $frequencies] != [llength $densities] || [llength $frequencies] < 3} {
        lo::fail "a noise sweep needs three or more frequencies, each with a density"
    }
    set best 0
    for {set index 0} {$index < [llength $densities]} {incr index} {
        set density [lindex $densities $index]
        if {![lo::finite $density] || $density < 0} {
            lo::fail "noise density '$density' is not a number of zero or more"
        }
        if {$density > [lindex $densities $best]} {
            set best $index
        }
    }
    if {$best == 0 || $best == [llength $densities] - 1} {
        lo::fail [format "the noise peaks at the sweep's end, %.4g Hz" [lindex $frequencies $best]]
    }
    lassign [lrange $frequencies [expr {$best - 1}] [expr {$best + 1}]] f0 f1 f2
    lassign [lmap density [lrange $densities [expr {$best - 1}] [expr {$best + 1}]] {expr {$density ** 2}}] p0 p1 p2
    set slope01 [expr {($p1 - $p0) / ($f1 - $f0)}]
    set slope12 [expr {($p2 - $p1) / ($f2 - $f1)}]
    set curve [expr {($slope12 - $slope01) / ($f2 - $f0)}]
    set peak [expr {($f0 + $f1) / 2.0 - $slope01 / (2.0 * $curve)}]
    set power [expr {$p0 + $slope01 * ($peak - $f0) + $curve * ($peak - $f0) * ($peak - $f1)}]
    return [list $peak $power]
}

# Phase noise of an FM noise density, in dBc/Hz
proc model::fm_dbc {density offset} {
    if {!($density > 0 && $offset > 0)} {
        lo::fail "FM density $density and offset $offset must be positive"
    }
    expr {10.0 * log10($density ** 2 / (2.0 * $offset ** 2))}
}

# Leeson's phase noise of a tank, in dBc/Hz
proc model::leeson_dbc {factor temperature power frequency quality offset} {
    foreach value [list $factor $temperature $power $frequency $quality $offset] {
        if {!([lo::finite $value] && $value > 0)} {
            lo::fail "Leeson's inputs must be positive numbers, got $value"
        }
    }
    set boltzmann 1.380649e-23
    expr {10.0 * log10(2.0 * $factor * $boltzmann * $temperature / $power
        * ($frequency / (2.0 * $quality * $offset)) ** 2)}
}

# Phase noise of the VCO divided to the LO
proc model::lo_dbc {vco} {
    expr {$vco - 20.0 * log10(2.0)}
}

# Run the bench when called as a script, not when a test sources it
if {[file normalize $::argv0] eq [file normalize [info script]]} {
    lo::run {
        lassign [model::start] blocks vcoPorts vcoLines coreLines

        # Simulate the blocks
        model::fixed_blocks $vcoPorts $vcoLines
        set point [model::operating_point]
        model::varactor_blocks $vcoPorts $vcoLines $point
        model::band_blocks $vcoPorts $vcoLines $point
        model::coil_block
        model::switch_block
        model::hold_block $coreLines $point
        model::write_manifest

        # Fit the parameters and run the model
        puts [model::python fit $blocks [file join $::env(SIGNOFF_DIR) model_parameters.json]]
        puts [model::python run [file join $::env(SIGNOFF_DIR) model_parameters.json] $::env(SIGNOFF_DIR) \
            --control $model::compareControl --target $model::target]
        set summary [file join $::env(SIGNOFF_DIR) model_summary.json]
        set code [model::python value $summary band_code]
        set modelLo [model::python value $summary f_lo_hz]
        set p1db [model::python value $summary p1db_dbm]

        # Run the transistor tank at the model's code
        set result [model::transistor_tank $code $model::compareControl]
        set amplitude [dict get $result amplitude]
        lo::figure vco_amplitude_v $amplitude
        set transistorLo [dict get $result lo]
        set middleError [model::python error $modelLo $transistorLo]
        lo::figure model_fdiv_ghz [expr {$modelLo / 1e9}]
        lo::figure transistor_fdiv_ghz [expr {$transistorLo / 1e9}]

        # Estimate the bias network's FM noise at the same point
        set sections [model::varactor_sections $vcoLines]
        set gains [dict create]
        foreach channel [dict keys $sections] {
            dict set gains $channel [model::python value $summary section_gains_hz_per_v $channel]
        }
        model::noise_block $code $model::compareControl $sections $gains $vcoPorts
        set bias [model::bias_noise $sections $vcoLines]
        set own [expr {sqrt([dict get $bias lines] ** 2 + [dict get $bias gates] ** 2 + [dict get $bias rest] ** 2)}]
        puts [format "model: bias-network FM noise estimate %.3f Hz/rtHz at %.0f MHz, VVAR1 and VVAR2 lines %.3f,\
            gate resistors %.3f, rest %.3f, and %.3f from the VCTRL source" $own [expr {$model::noiseOffset / 1e6}] \
            [dict get $bias lines] [dict get $bias gates] [dict get $bias rest] [dict get $bias control]]
        lo::figure pn_bias_estimate_dbc_hz [model::fm_dbc $own $model::noiseOffset]
        lo::figure pn_bias_lines_estimate_dbc_hz [model::fm_dbc [dict get $bias lines] $model::noiseOffset]
        lo::figure pn_bias_gates_estimate_dbc_hz [model::fm_dbc [dict get $bias gates] $model::noiseOffset]
        lo::figure pn_control_source_estimate_dbc_hz [model::fm_dbc [dict get $bias control] $model::noiseOffset]

        # Estimate the tank's phase noise by Leeson
        # The frequency cancels in f0 / (2 Q), which is 1 / (4 pi Rp C).
        set kelvin [expr {[lo::environment SIGNOFF_TEMP] + 273.15}]
        lassign [model::tank_noise] peak density
        set resistance [expr {$density / (4.0 * 1.380649e-23 * $kelvin)}]
        set capacitance [model::python value $summary c_total_f]
        set quality [expr {$resistance * 2.0 * acos(-1.0) * $peak * $capacitance}]
        set power [expr {$amplitude ** 2 / (2.0 * $resistance)}]
        set leeson [model::leeson_dbc $model::excessNoise $kelvin $power $peak $quality $model::noiseOffset]
        puts [format "model: tank noise estimate peaks at %.4f GHz with the tail off, Rp %.1f ohm, Q %.2f\
            with %.1f fF, %.3f mW in the tank at %.3f V, F %.1f assumed" [expr {$peak / 1e9}] $resistance $quality \
            [expr {$capacitance * 1e15}] [expr {$power * 1e3}] $amplitude $model::excessNoise]
        puts [format "model: Leeson estimate %.1f dBc/Hz at the VCO" $leeson]
        lo::figure tank_rp_estimate_ohm $resistance
        lo::figure tank_q_estimate $quality
        lo::figure pn_leeson_estimate_dbc_hz [model::lo_dbc $leeson]

        # Compare again where the code tunes fastest
        # The model's own map of the code picks the point, the simulated
        # control voltage other than the middle one with the largest |dF/dV|.
        set steepControl [model::python value $summary steep_control_v]
        set steepModelLo [model::python value $summary steep_f_lo_hz]
        set steepResult [model::transistor_tank $code [format %.2f $steepControl]]
        set steepError [model::python error $steepModelLo [dict get $steepResult lo]]
        lo::figure steep_vctrl_v $steepControl
        lo::figure model_fdiv_steep_ghz [expr {$steepModelLo / 1e9}]
        lo::figure transistor_fdiv_steep_ghz [expr {[dict get $steepResult lo] / 1e9}]
        lo::figure fdiv_err_pct_0p9 $middleError
        lo::figure fdiv_err_pct_steep $steepError
        lo::figure fdiv_err_pct [expr {max($middleError, $steepError)}]
        lo::figure p1db_dbm $p1db
        lo::figure band_code $code
    }
}
