# Layout drawing helpers

# Shared by the block scripts under layout/, which source this file first.
# Every size and place is in um.

set out build/layout
file mkdir $out
drc off

# Geometry
proc grid {v} {expr {round($v * 200) / 200.0}}

proc area {x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    box [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Draw a straight wire of the given width, ends extended by half the width
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect $layer [expr {$x1 - $h}] [expr {$y1 - $h}] [expr {$x2 + $h}] [expr {$y2 + $h}]
}

# Via centred on x y
# The first via widens its first metal only along the strip and the second
# widens its second metal only along the strap, so they fit the tightest
# finger and strap pitches.
proc via {level x y} {
    set half [dict get {1 0.13 2 0.14 3 0.16} $level]
    if {$level == 1} {
        rect metal1 [expr {$x - $half}] [expr {$y - $half - 0.03}] [expr {$x + $half}] [expr {$y + $half + 0.03}]
        rect metal2 [expr {$x - $half}] [expr {$y - $half - 0.05}] [expr {$x + $half}] [expr {$y + $half + 0.05}]
        rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    } elseif {$level == 2} {
        rect metal2 [expr {$x - 0.19}] [expr {$y - $half}] [expr {$x + 0.19}] [expr {$y + $half}]
        rect metal3 [expr {$x - 0.19}] [expr {$y - 0.165}] [expr {$x + 0.19}] [expr {$y + 0.165}]
        rect via2 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    } else {
        area [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        sky130::via${level}_draw
    }
}

# Stack vias from metal `from` up to metal `to`
proc stack {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        via $level $x $y
        if {$level > $from} {
            rect metal$level [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

# Vertical bar between two heights, ends not extended
proc vbar {layer width x y1 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {$x - $h}] $y1 [expr {$x + $h}] $y2
}

proc label_at {name layer x y {half 0.3}} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    area $x $y $x $y
    label $name FreeSans 0.3 0 0 0 c $layer
}

# Place a kit device with its origin at x y
proc place {name device params x y {orient 0}} {
    global made geometry
    set key [list $device $params]
    if {![info exists made($key)]} {
        set made($key) [magic::gencell_makecell sky130::$device {*}$params]
    }
    box 0 0 0 0
    set instance [getcell $made($key) $orient child 0 0 parent [grid $x]um [grid $y]um]
    select cell $instance
    identify $name
    select clear
    set geometry($name) [dict merge $params [dict create x $x y $y device $device]]
}

# Transistor with both gate contacts, fingers centred on x y
proc mos {name device params x y} {
    place $name $device [dict merge {guard 0 topc 1 botc 1} $params] $x $y
}

proc pitch {name} {
    global geometry
    set l [dict get $geometry($name) l]
    expr {$l < 0.26 ? $l + 0.33 : $l + 0.29}
}

proc strip_x {name k} {
    global geometry
    set g $geometry($name)
    expr {[dict get $g x] + ($k - [dict get $g nf] / 2.0) * [pitch $name]}
}

proc finger_x {name k} {
    expr {[strip_x $name $k] + [pitch $name] / 2.0}
}

# Vertical span of the gate pads on one side, bottom to top
proc pad_span {name side} {
    global geometry
    set g $geometry($name)
    set half [expr {[dict get $g w] / 2.0}]
    set offset [expr {[string match *pfet* [dict get $g device]] ? 0.205 : 0.16}]
    set inner [expr {$half + $offset}]
    set outer [expr {$inner + 0.23}]
    set y [dict get $g y]
    if {$side eq "top"} {
        return [list [expr {$y + $inner}] [expr {$y + $outer}]]
    }
    return [list [expr {$y - $outer}] [expr {$y - $inner}]]
}

# Fingers with a gate contact on one side
proc pad_fingers {name side} {
    global geometry
    set g $geometry($name)
    set nf [dict get $g nf]
    set fingers {}
    for {set f 0} {$f < $nf} {incr f} {
        if {$nf == 1 || [dict get $g l] >= 0.26
                || ($side eq "top" && $f % 2) || ($side eq "bottom" && !($f % 2))} {
            lappend fingers $f
        }
    }
    return $fingers
}

# Join the gate pads on one side with first metal
# Short fingers alternate their contacts, so a poly bar joins them first
# unless the fingers have gates of their own.
proc gate_bar {name side {join 1}} {
    global geometry
    set g $geometry($name)
    set nf [dict get $g nf]
    set l [dict get $g l]
    set half [expr {[dict get $g w] / 2.0}]
    set y [dict get $g y]
    set fingers [pad_fingers $name $side]
    if {$join && $l < 0.26 && $nf > 1} {
            set sign [expr {$side eq "top" ? 1 : -1}]
            rect poly [expr {[finger_x $name 0] - $l / 2}] [expr {$y + $sign * ($half + 0.11)}] \
                [expr {[finger_x $name [expr {$nf - 1}]] + $l / 2}] [expr {$y + $sign * ($half + 0.26)}]
    }
    set pad [expr {$l < 0.26 ? 0.145 : 0.155}]
    lassign [pad_span $name $side] y1 y2
    set centre [expr {($y1 + $y2) / 2.0}]
    if {$side eq "top"} {set y2 [expr {$y2 + 0.1}]} else {set y1 [expr {$y1 - 0.1}]}
    rect metal1 [expr {[finger_x $name [lindex $fingers 0]] - $pad}] $y1 \
        [expr {[finger_x $name [lindex $fingers end]] + $pad}] $y2
    return $centre
}

# Take each gate pad on one side to the second-metal line of its net
proc gate_lines {name side assign lines x1 x2} {
    global geometry
    set half [expr {[dict get $geometry($name) l] < 0.26 ? 0.145 : 0.155}]
    lassign [pad_span $name $side] y1 y2
    dict for {net y} $lines {
        rect metal2 $x1 [expr {$y - 0.18}] $x2 [expr {$y + 0.18}]
    }
    foreach {finger net} $assign {
        set x [finger_x $name $finger]
        set y [dict get $lines $net]
        if {$side eq "top"} {
            rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] [expr {$y + 0.16}]
        } else {
            rect metal1 [expr {$x - $half}] [expr {$y - 0.16}] [expr {$x + $half}] $y2
        }
        via 1 $x $y
    }
}

# Lengthen lone gate pads to the minimum first-metal area
proc pad_caps {name side fingers} {
    global geometry
    set half [expr {[dict get $geometry($name) l] < 0.26 ? 0.145 : 0.155}]
    lassign [pad_span $name $side] y1 y2
    if {$side eq "top"} {set y2 [expr {$y2 + 0.15}]} else {set y1 [expr {$y1 - 0.15}]}
    foreach finger $fingers {
        set x [finger_x $name $finger]
        rect metal1 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    }
}

# Short an end finger's gate to its outer strip, making it a dummy
proc dummy_tie {name finger strip side} {
    global geometry
    set g $geometry($name)
    set half [expr {[dict get $g l] < 0.26 ? 0.145 : 0.155}]
    set xf [finger_x $name $finger]
    set xs [strip_x $name $strip]
    lassign [pad_span $name $side] y1 y2
    set edge [expr {[dict get $g y] + ($side eq "top" ? 1 : -1) * [dict get $g w] / 2.0}]
    if {$side eq "top"} {
        rect metal1 [expr {$xs - 0.115}] [expr {$edge - 0.2}] [expr {$xs + 0.115}] [expr {$y2 + 0.1}]
        rect metal1 [expr {min($xf - $half, $xs - 0.115)}] $y1 [expr {max($xf + $half, $xs + 0.115)}] [expr {$y2 + 0.1}]
    } else {
        rect metal1 [expr {$xs - 0.115}] [expr {$y1 - 0.1}] [expr {$xs + 0.115}] [expr {$edge + 0.2}]
        rect metal1 [expr {min($xf - $half, $xs - 0.115)}] [expr {$y1 - 0.1}] [expr {max($xf + $half, $xs + 0.115)}] $y2
    }
}

# Second-metal strap over the body, tied to the listed strips
proc strap {strips name y {x1 {}} {x2 {}}} {
    set first [strip_x $name [lindex $strips 0]]
    set last [strip_x $name [lindex $strips end]]
    if {$x1 eq ""} {set x1 $first}
    if {$x2 eq ""} {set x2 $last}
    rect metal2 [expr {min($x1, $first) - 0.13}] [expr {$y - 0.18}] [expr {max($x2, $last) + 0.13}] [expr {$y + 0.18}]
    foreach k $strips {
        via 1 [strip_x $name $k] $y
    }
}

proc strips {name parity} {
    global geometry
    set list {}
    for {set k $parity} {$k <= [dict get $geometry($name) nf]} {incr k 2} {
        lappend list $k
    }
    return $list
}

# Straight tap on the centre line x1 y1 to x2 y2, contacts kept off the ends
proc tap {kind x1 y1 x2 y2} {
    if {$x1 > $x2} {lassign [list $x2 $x1] x1 x2}
    if {$y1 > $y2} {lassign [list $y2 $y1] y1 y2}
    rect [dict get {p psd n nsd} $kind] [expr {$x1 - 0.25}] [expr {$y1 - 0.25}] [expr {$x2 + 0.25}] [expr {$y2 + 0.25}]
    rect locali [expr {$x1 - 0.13}] [expr {$y1 - 0.13}] [expr {$x2 + 0.13}] [expr {$y2 + 0.13}]
    rect metal1 [expr {$x1 - 0.16}] [expr {$y1 - 0.16}] [expr {$x2 + 0.16}] [expr {$y2 + 0.16}]
    if {$y1 == $y2} {
        set cut [list [expr {$x1 + 0.4}] [expr {$y1 - 0.085}] [expr {$x2 - 0.4}] [expr {$y2 + 0.085}]]
    } else {
        set cut [list [expr {$x1 - 0.085}] [expr {$y1 + 0.4}] [expr {$x2 + 0.085}] [expr {$y2 - 0.4}]]
    }
    rect [dict get {p psc n nsc} $kind] {*}$cut
    rect mcon {*}$cut
}

# Tap ring on the centre line of its contacts
proc tap_ring {kind x1 y1 x2 y2} {
    tap $kind $x1 $y1 $x2 $y1
    tap $kind $x1 $y2 $x2 $y2
    tap $kind $x1 $y1 $x1 $y2
    tap $kind $x2 $y1 $x2 $y2
}

# Supply rail on second metal, tapped from x1 to x2 underneath
proc rail {kind left right y x1 x2} {
    tap $kind $x1 $y $x2 $y
    rect metal2 $left [expr {$y - 0.3}] $right [expr {$y + 0.3}]
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 1.5}]} {
        via 1 $x $y
    }
}

# Join a device's source strap to its rail
proc plate {name parity y1 y2} {
    set list [strips $name $parity]
    rect metal2 [expr {[strip_x $name [lindex $list 0]] - 0.13}] $y1 [expr {[strip_x $name [lindex $list end]] + 0.13}] $y2
}

# MIM plate positions for a capacitor centred on x y
proc mim_top {name} {
    global geometry
    set g $geometry($name)
    set w [dict get $g w]; set l [dict get $g l]
    set x [dict get $g x]; set y [dict get $g y]
    list [expr {$x - $w / 2 - 0.535}] [expr {$y - $l / 2 + 0.195}] [expr {$x + $w / 2 - 0.925}] [expr {$y + $l / 2 - 0.195}]
}

proc mim_bottom {name} {
    global geometry
    set g $geometry($name)
    set w [dict get $g w]; set l [dict get $g l]
    set x [dict get $g x]; set y [dict get $g y]
    list [expr {$x - $w / 2 - 0.93}] [expr {$y - $l / 2 - 0.2}] [expr {$x + $w / 2 + 0.93}] [expr {$y + $l / 2 + 0.2}]
}

proc resistor {name width params x y orient} {
    global geometry
    place $name sky130_fd_pr__res_high_po_[width_tag $width] [dict merge {guard 0} [dict remove $params w]] $x $y $orient
    dict set geometry($name) orient $orient
}

proc capacitor {name params x y} {
    place $name sky130_fd_pr__cap_mim_m3_1 $params $x $y
}

proc width_tag {w} {
    dict get {0.35 0p35 0.69 0p69 1.41 1p41 2.85 2p85 5.73 5p73} $w
}

# Place a drawn subcell with its origin at x y
proc use {cell name x y {orient 0}} {
    box 0 0 0 0
    set instance [getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um]
    select cell $instance
    identify $name
    select clear
}

# Run a block's drawing, write every cell and its GDS, and leave Magic
# A Tcl error leaves batch Magic waiting at its prompt, so stop it here.
proc write_block {cell body} {
    global out
    if {[catch {
        uplevel #0 $body
        load $cell
        select top cell
        cd $out
        writeall force
        gds write $cell.gds
        puts "wrote $out/$cell.gds"
    } message]} {
        puts stderr "$cell.tcl: $message"
        exit 1
    }
    quit -noprompt
}
