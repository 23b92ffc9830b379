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

    # LO of the quad blocks, and the tank swing whose run records the quad gate
    variable loFrequency 2.44e9
    variable gateAmplitude 0.6

    # Comparison point
    variable compareControl 0.9
    variable target 2.44e9
    variable startAmplitude 0.2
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
proc model::group {name ports lines} {
    if {![llength $lines]} {
        lo::fail "no netlist lines for block $name"
    }
    return ".subckt $name [join $ports { }]\n[join $lines \n]\n.ends $name\n"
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

xv vddv 0 tp tn nbias vctrl vvar b0 b1 b2 model_fixed
@CHAIN@
}]]
    return $text
}

# Find the varactor sections of the vco
# A varactor is a MOSFET with drain and source on VCTRL. Its gate is coupled
# to TP or TN by a MIM and tied to its bias node by one resistor, and the two
# gates on one bias node form a section. The sections come back as a dict of
# bias node to side to gate net.
proc model::varactor_sections {vcoLines} {
    set sections [dict create]
    foreach line $vcoLines {
        set words [split [string tolower $line]]
        lassign $words name drain gate source
        if {[string index $name 0] ne "x" || ![string match sky130_fd_pr__?fet_* [lindex $words 5]]
                || $drain ne "vctrl" || $source ne "vctrl"} {
            continue
        }

        # Find the gate's tank side and bias node
        set tanks {}
        set biases {}
        foreach other $vcoLines {
            set fields [split [string tolower $other]]
            set ends [lrange $fields 1 2]
            if {$gate ni $ends} {
                continue
            }
            set far [lindex $ends [expr {[lindex $ends 0] eq $gate}]]
            if {[string match sky130_fd_pr__cap_mim_* [lindex $fields 3]] && $far in {tp tn} && $far ni $tanks} {
                lappend tanks $far
            } elseif {[string match sky130_fd_pr__res_* [lindex $fields 4]]} {
                lappend biases $far
            }
        }
        if {[llength $tanks] != 1} {
            lo::fail "varactor $name: gate $gate is coupled to [llength $tanks] tank nodes, 1 expected"
        }
        if {[llength $biases] != 1} {
            lo::fail "varactor $name: gate $gate has [llength $biases] bias resistors, 1 expected"
        }
        set side [expr {$tanks eq "tp" ? "p" : "n"}]
        set bias [lindex $biases 0]
        if {[dict exists $sections $bias $side]} {
            lo::fail "varactor bias $bias holds two gates on side $side\
                ([dict get $sections $bias $side] and $gate)"
        }
        dict set sections $bias $side $gate
    }
    if {![dict size $sections]} {
        lo::fail "the vco holds no varactor with drain and source on vctrl"
    }
    dict for {bias gates} $sections {
        if {[dict size $gates] != 2} {
            lo::fail "varactor bias $bias has a gate on side [dict keys $gates] alone"
        }
    }
    return $sections
}

# Fixed-part lines of the vco, the pair, fixed capacitors and wiring
# Every varactor gate is left out, but a bias divider that touches no gate stays.
proc model::fixed_lines {vcoLines sections} {
    set gates {}
    dict for {bias pair} $sections {
        lappend gates {*}[dict values $pair]
    }
    select $vcoLines [list {*}$gates bandp0 bandn0 bandp1 bandn1 bandp2 bandn2] 0
}

# Control lines that write the chain's operating point
# A bias node inside the vco is read through the fixed part's instance.
proc model::operating_control {vcoPorts sections} {
    record operating operating.dat
    set text "op\nlet vvar = v(vvar)\nlet vddv = v(vddv)\nlet vb = v(xdut.vb)\nlet nbias = v(nbias)\n"
    append text "let tail = -(i(vtp) + i(vtn))\n"
    set names {vvar vddv vb nbias tail}
    foreach bias [dict keys $sections] {
        set node [expr {$bias in $vcoPorts ? $bias : "xv.$bias"}]
        append text "let bias_$bias = v($node)\n"
        lappend names bias_$bias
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
# bias levels follow the fixed names as bias_NODE.
proc model::operating_point {} {
    set path [file join $::env(SIGNOFF_DIR) model_blocks operating.dat]
    if {![file isfile $path] || ![file readable $path]} {
        lo::fail "cannot read $path"
    }
    set channel [open $path]
    set rows {}
    while {[gets $channel line] >= 0} {
        if {[string trim $line] ne ""} {
            lappend rows [regexp -all -inline {\S+} $line]
        }
    }
    close $channel
    if {[llength $rows] != 2} {
        lo::fail "$path holds [llength $rows] lines, a header and one row expected"
    }
    lassign $rows header values
    if {[llength $header] != [llength $values]} {
        lo::fail "$path: [llength $header] names and [llength $values] values"
    }
    set point [dict create]
    foreach name $header value $values {
        if {![lo::finite $value]} {
            lo::fail "$path: $name is '$value'"
        }
        dict set point $name $value
    }
    foreach name {vvar vddv vb nbias tail} {
        if {![dict exists $point $name]} {
            lo::fail "$path: no value $name"
        }
    }
    puts [format "model: VVAR %.4f V, VDDV %.4f V, VB %.4f V, tail %.3f mA" \
        [dict get $point vvar] [dict get $point vddv] [dict get $point vb] \
        [expr {[dict get $point tail] * 1e3}]]
    dict for {name value} $point {
        if {[regexp {^bias_(.+)$} $name -> bias]} {
            puts [format "model: varactor bias %s %.4f V" $bias $value]
        }
    }
    return $point
}

# Simulate the varactors, their coupling and their bias
# Each section and side runs on its own. The charge curve drives the gate,
# the coupling capacitor's tank end and the bias end together, so only the
# varactor carries current. The ramp spans 1 V either side of the section's
# own bias.
proc model::varactor_blocks {vcoPorts vcoLines point} {
    variable controls
    variable tankFrequency
    set vddv [dict get $point vddv]
    set portNodes [port_nodes $vcoPorts]
    dict for {bias gates} [varactor_sections $vcoLines] {
        if {![dict exists $point bias_$bias]} {
            lo::fail "the operating point holds no level for varactor bias $bias"
        }
        set level [dict get $point bias_$bias]
        set low [expr {$level - 1.0}]
        set high [expr {$level + 1.0}]
        foreach side {p n} tank {tp tn} {
            set gate [dict get $gates $side]
            set name ${bias}_$side
            set ports [list {*}$vcoPorts $gate]
            if {$bias ni $vcoPorts} {
                lappend ports $bias
            }
            set sub [group model_var_$name $ports [select $vcoLines [list $gate]]]
            set driven [list $tank $bias vctrl]

            # Charge against gate voltage
            set nodes [port_nodes $ports [list $tank gate $bias gate $gate gate]]
            set text [deck_head "varactor charge, bias $bias, side $side"]
            append text $sub "\nxvar [join $nodes { }] model_var_$name\n"
            append text "vgate gate 0 pwl(0 $low 100n $high)\nvctrl vctrl 0 0.9\n"
            append text [fill_ports $portNodes $driven $vddv]
            append text [control_head] "save i(vgate) v(gate)\n"
            foreach control $controls {
                set file [format "varactor_%s_%.2f.dat" $name $control]
                append text "alter vctrl dc = $control\ntran 0.05n 100n 0 0.05n\n"
                append text "let current = -i(vgate)\nlet voltage = v(gate)\nwrdata $file voltage current\n"
                record varactor $bias $side $control $file
            }
            append text "quit 0\n.endc\n.end\n"
            simulate varactor_$name $text

            # Coupling capacitor alone, gate and bias end grounded
            set nodes [port_nodes $ports [list $bias 0 $gate 0]]
            set text [deck_head "varactor coupling, bias $bias, side $side"]
            append text $sub "\nxvar [join $nodes { }] model_var_$name\n"
            append text "vtank $tank 0 dc 0 ac 1\nvctrl vctrl 0 0.9\n"
            append text [fill_ports $portNodes $driven $vddv]
            append text [control_head] "ac lin 1 $tankFrequency $tankFrequency\n"
            append text "let admittance = -i(vtank)\nwrdata coupling_$name.dat admittance\nquit 0\n.endc\n.end\n"
            simulate coupling_$name $text
            record coupling $bias $side coupling_$name.dat

            # Small-signal admittance at the bias point
            set nodes [port_nodes $ports [list $gate g]]
            set text [deck_head "varactor admittance, bias $bias, side $side"]
            append text $sub "\nxvar [join $nodes { }] model_var_$name\n"
            append text "vtank $tank 0 dc $vddv ac 1\nvbias $bias 0 $level\nvctrl vctrl 0 0.9\n"
            append text [fill_ports $portNodes $driven $vddv]
            append text [control_head]
            foreach control $controls {
                set file [format "varactor_ac_%s_%.2f.dat" $name $control]
                append text "alter vctrl dc = $control\nac lin 1 $tankFrequency $tankFrequency\n"
                append text "let admittance = -i(vtank)\nwrdata $file admittance\n"
                record varactor_ac $bias $side $control $file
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
