# VCO layout

# Device sizes, one place for a resize
# The pair row holds both devices and a dummy finger at each end, the tail row
# holds 25 diode units and two dummies, and each band switch row ends in a
# dummy on either side, so w is the width per finger. A snake resistor's l is
# one finger. Magic extracts nx times l less about 3.6 um, so the bank's
# resistors come out near 200 and 300 um.
set size(pair)          {w 5 l 0.15 nf 18}
set size(tail)          {w 5 l 1 nf 27}
set size(var_low)       {w 10.8 l 0.5 nf 5}
set size(var_middle)    {w 9.8 l 0.5 nf 5}
set size(var_high)      {w 10.8 l 0.5 nf 5}
set size(couple_low)    {w 13.3 l 13.3}
set size(couple_middle) {w 12.6 l 12.6}
set size(couple_high)   {w 13.3 l 13.3}
set size(gate_res)      {w 1.41 l 10}
set size(fixed)         {w 5.25 l 5.25}
set size(decap_mos)     {w 20 l 20}
set size(decap_middle)  {w 38 l 38}
set size(decap_high)    {w 27 l 27}
set size(bank_cap)      {w 5.0 l 5.0}
set size(bank_switch0)  {w 6 l 0.15 nf 6}
set size(bank_switch1)  {w 6 l 0.15 nf 10}
set size(bank_switch2)  {w 6 l 0.15 nf 18}
set size(bank_pull)     {w 0.35 l 40.73 snake 1 nx 5}
set size(bank_bleed)    {w 0.35 l 43.32 snake 1 nx 7}

source [file join [file dirname [info script]] draw.tcl]

# Tank bus centres, TP left and TN right of the centre line
set bus 21.0
set bus_width 4.0

# Heights of the channel and control lines that cross the centre line
set level {VSS -26.0 VVAR1 -42.0 VVAR2 -58.0 VCTRL -68.0}

# Bottom of the band banks
set bank -123.0

# Cross-coupled pair and its tail
# Fingers 1 to 16 run A A B B B B A A in pairs that share a drain strip, so
# each device has four drain strips and the same junction load. A is XM1
# (drain TP, gate TN) and B is XM2. The sources and both dummies sit on TAIL.
proc draw_pair {} {
    global size
    set yp 0.0
    set yt -11.0
    mos pair sky130_fd_pr__nfet_01v8 $size(pair) 0 $yp
    mos tail sky130_fd_pr__nfet_01v8 $size(tail) 0 $yt

    # Dummy ends of the pair
    dummy_tie pair 0 0 bottom
    dummy_tie pair 17 18 top

    # Drain and source straps
    foreach y {1.9 1.1} {strap {2 8 10 16} pair $y -6.2}
    foreach y {-1.1 -1.9} {strap {4 6 12 14} pair $y {} 6.2}
    strap {0 1 3 5 7 9 11 13 15 17 18} pair $yp

    # Cross-coupled gates, TP line nearer on top and TN line nearer below
    set top {1 TN 3 TP 5 TP 7 TN 9 TN 11 TP 13 TP 15 TN}
    set bottom {2 TN 4 TP 6 TP 8 TN 10 TN 12 TP 14 TP 16 TN}
    gate_lines pair top $top [dict create TP 3.25 TN 3.8] -5.0 5.0
    gate_lines pair bottom $bottom [dict create TN -3.25 TP -3.8] -5.0 5.0
    foreach y {3.25 -3.8} {wire metal2 0.36 -6.2 $y -5.0 $y}
    foreach y {3.8 -3.25} {wire metal2 0.36 5.0 $y 6.2 $y}

    # Tank nets up to fourth metal and out to the buses
    global bus bus_width
    foreach {sign ys} {-1 {3.25 1.9 1.1 -3.8} 1 {3.8 -1.1 -1.9 -3.25}} {
        set x [expr {$sign * 6.2}]
        wire metal3 0.4 $x -3.8 $x 3.8
        foreach y $ys {via 2 $x $y}
        rect metal3 [expr {$x - 0.45}] -1.0 [expr {$x + 0.45}] 1.0
        foreach y {-0.6 0.0 0.6} {via 3 $x $y}
        rect metal4 [expr {$x - $sign * 0.45}] -1.0 [expr {$sign * $bus}] 1.0
    }

    # Tail row, dummies on the neighbouring strip's net
    dummy_tie tail 0 0 top
    dummy_tie tail 26 27 top
    set odd {}
    set even {}
    for {set k 1} {$k <= 26} {incr k} {
        if {$k % 2} {lappend odd $k} else {lappend even $k}
    }
    foreach y {-12.7 -11.9} {strap [concat 0 $odd] tail $y}
    foreach y {-10.1 -9.3} {strap [concat $even 27] tail $y}
    lassign [pad_span tail top] y1 y2
    rect metal1 [expr {[finger_x tail 1] - 0.155}] $y1 [expr {[finger_x tail 25] + 0.155}] [expr {$y2 + 0.1}]

    # Pair sources to the tail drains
    foreach x {-3.0 3.0} {
        via 2 $x $yp
        via 2 $x -9.3
        wire metal3 0.4 $x -9.3 $x $yp
    }

    # Tail sources to ground, bias from the left
    rail p -19.0 19.0 -16.0 -16.5 16.5
    plate tail 1 -16.0 -12.7
    set x [finger_x tail 1]
    via 1 $x -7.9
    wire metal2 0.36 -19.0 -7.9 $x -7.9

    # Guard ring around the pair
    tap_ring p -5.6 -4.7 5.6 4.7
}

# Varactor sections of the TN side, mirrored for TP
# The cell's origin is the tank's centre line. Each coupling capacitor's top
# plate touches the bus, and the channel and control lines run on second
# metal to the centre line, where the mirrored copy meets them.
proc draw_side {} {
    global size bus bus_width level
    load vco_side
    set xv 41.5
    set xr 48.0
    set edge [expr {$bus + $bus_width / 2}]
    foreach {section channel} {low VSS middle VVAR1 high VVAR2} {
        set y [dict get $level $channel]
        set w [dict get $size(couple_$section) w]
        capacitor couple_$section $size(couple_$section) [expr {$edge + $w / 2 + 0.535}] $y
        mos var_$section sky130_fd_pr__nfet_01v8 [dict merge $size(var_$section) {botc 0}] $xv $y
        resistor gate_$section 1.41 $size(gate_res) $xr $y 0

        # Gate from the coupling plate and the resistor
        set bar [gate_bar var_$section top]
        stack $xv $bar 1 3
        wire metal3 0.4 [expr {$edge + $w + 0.5}] $bar $xv $bar
        stack $xr [expr {$y + 6.0}] 1 2
        wire metal2 0.36 $xv $bar $xr $bar
        wire metal2 0.36 $xr $bar $xr [expr {$y + 6.0}]

        # Channel strips to the centre line
        strap {0 1 2 3 4 5} var_$section $y 0.0

        # Control end of the resistor
        stack $xr [expr {$y - 6.0}] 1 3
    }

    # Control spine and line to the centre
    set control [dict get $level VCTRL]
    wire metal3 0.4 $xr [expr {[dict get $level VSS] - 6.0}] $xr $control
    via 2 $xr $control
    wire metal2 0.4 0.0 $control $xr $control

    # Guard ring around the varactors
    tap_ring p [expr {$xv - 3.4}] [expr {[dict get $level VSS] + 7.0}] [expr {$xv + 3.4}] [expr {[dict get $level VVAR2] - 7.0}]
}

# Join the gates of fingers first to last on one side
proc gate_join {name side first last} {
    global geometry
    set g $geometry($name)
    set l [dict get $g l]
    set half [expr {[dict get $g w] / 2.0}]
    set y [dict get $g y]
    set sign [expr {$side eq "top" ? 1 : -1}]
    rect poly [expr {[finger_x $name $first] - $l / 2}] [expr {$y + $sign * ($half + 0.11)}] \
        [expr {[finger_x $name $last] + $l / 2}] [expr {$y + $sign * ($half + 0.26)}]
    set fingers {}
    foreach f [pad_fingers $name $side] {
        if {$f >= $first && $f <= $last} {lappend fingers $f}
    }
    lassign [pad_span $name $side] y1 y2
    if {$side eq "top"} {set y2 [expr {$y2 + 0.1}]} else {set y1 [expr {$y1 - 0.1}]}
    rect metal1 [expr {[finger_x $name [lindex $fingers 0]] - 0.145}] $y1 \
        [expr {[finger_x $name [lindex $fingers end]] + 0.145}] $y2
    return $fingers
}

# Contact one end of a snake resistor
# The snake generator stops its ends at local interconnect, so add the first
# contacts and metal here.
proc snake_head {x y1 y2} {
    rect mcon [expr {$x - 0.085}] [expr {$y1 + 0.1}] [expr {$x + 0.085}] [expr {$y2 - 0.1}]
    rect metal1 [expr {$x - 0.13}] [expr {$y1 + 0.04}] [expr {$x + 0.13}] [expr {$y2 - 0.04}]
}

# Band bank of one tank side
# The tank bus runs up x = 0 and every pin line enters from x = -6, so the
# VCO places a copy flipped left to right for the other side.
proc draw_bank {} {
    global size
    load vco_bank
    set height 53.0
    set xcap 6.75
    set ya 23.8
    set yb 31.2
    lassign {14.3 19.8 24.6 35.2} xr1 yr1 xr2 yr2
    set track {0 11.2 1 12.6 2 14.0}
    set line {0 50.9 1 51.7 2 52.5}
    set top 50.0

    # Stack the unit capacitors, binary bits in centred order
    # The 7.2 um pitch keeps each plate 1.34 um from its neighbour's third
    # metal (capm.11), so the units cannot share bottom plates or sit closer.
    set ys {}
    foreach {name bit} {c20 2 c10 1 c21 2 c00 0 c22 2 c11 1 c23 2} {
        set y [expr {6.0 + 7.2 * [llength $ys]}]
        capacitor $name $size(bank_cap) $xcap $y
        lappend ys $y
        lappend rows($bit) $y
    }

    # Join each top plate to the tank bus with the same strap
    rect metal4 -2.0 0 2.0 $height
    set half [expr {[dict get $size(bank_cap) w] / 2.0}]
    foreach y $ys {
        rect metal4 1.5 [expr {$y - $half + 0.2}] [expr {$xcap - $half + 0.1}] [expr {$y + $half - 0.2}]
    }

    # Take the bottom plates out to the band tracks
    foreach bit {0 1 2} {
        set x [dict get $track $bit]
        foreach y $rows($bit) {
            rect metal3 [expr {$xcap + $half + 0.8}] [expr {$y - 1.0}] [expr {$x + 0.4}] [expr {$y + 1.0}]
            area [expr {$x - 0.25}] [expr {$y - 0.8}] [expr {$x + 0.25}] [expr {$y + 0.8}]
            sky130::via3_draw
        }
    }

    # Place the switches, bit 2 below and bits 1 and 0 side by side above
    mos switch2 sky130_fd_pr__nfet_01v8 $size(bank_switch2) 19.465 $ya
    mos switch1 sky130_fd_pr__nfet_01v8 $size(bank_switch1) 17.545 $yb
    mos switch0 sky130_fd_pr__nfet_01v8 $size(bank_switch0) 22.345 $yb
    foreach bit {0 1 2} {
        set nf [dict get $size(bank_switch$bit) nf]
        dummy_tie switch$bit 0 0 bottom
        dummy_tie switch$bit [expr {$nf - 1}] $nf top
        set low($bit) [gate_join switch$bit bottom 1 [expr {$nf - 2}]]
        set high($bit) [gate_join switch$bit top 1 [expr {$nf - 2}]]
        set drain($bit) [lrange [strips switch$bit 0] 1 end-1]
        set source($bit) [concat 0 [strips switch$bit 1] $nf]
    }
    tap_ring p $xr1 $yr1 $xr2 $yr2

    # Run the ground line through the bit 2 row
    rect metal2 -6.0 [expr {$ya - 0.8}] [expr {$xr2 + 0.4}] [expr {$ya + 0.8}]
    foreach dy {-0.5 0 0.5} {
        set y [expr {$ya + $dy}]
        strap $source(2) switch2 $y
        via 1 $xr1 $y
    }

    # Take the drains to their tracks
    foreach y [list [expr {$ya - 2.5}] [expr {$ya - 1.5}] [expr {$ya + 1.5}] [expr {$ya + 2.5}]] {
        strap $drain(2) switch2 $y [dict get $track 2]
        stack [dict get $track 2] $y 2 4
        lappend taps(2) $y
    }
    foreach y [list [expr {$yb - 2.0}] [expr {$yb + 1.0}]] {
        strap $drain(1) switch1 $y [dict get $track 1]
        stack [dict get $track 1] $y 2 4
        lappend taps(1) $y
    }
    strap $drain(0) switch0 $yb [dict get $track 0]
    stack [dict get $track 0] $yb 2 4
    lappend taps(0) $yb

    # Tie the upper row's sources to a ground spine on the ring's right side
    foreach y [list [expr {$yb - 1.0}] [expr {$yb + 2.0}]] {
        strap $source(1) switch1 $y {} $xr2
        strap $source(0) switch0 $y
        via 1 $xr2 $y
    }
    rect metal2 [expr {$xr2 - 0.4}] 1.5 [expr {$xr2 + 0.4}] [expr {$yb + 2.18}]
    for {set y $yr1} {$y < $yr2} {set y [expr {$y + 1.5}]} {
        via 1 $xr2 $y
    }

    # Bring the gate lines in from the left edge
    # Bit 1's line covers the top of the upper row, so bit 0's runs under it.
    foreach {bit y pads} [list 2 [expr {$ya + 3.33}] $high(2) 1 [expr {$yb + 3.33}] $high(1) \
            0 [expr {$yb - 3.33}] $low(0)] {
        set end [finger_x switch$bit [lindex $pads end]]
        rect metal2 -6.0 [expr {$y - 0.2}] [expr {$end + 0.19}] [expr {$y + 0.2}]
        foreach f $pads {
            via 1 [finger_x switch$bit $f] $y
        }
    }

    # Place each bit's pull-up and bleed side by side
    # The pull-up's top end and the flipped bleed's top end meet at the band
    # node, and their bottom ends go to VDDV and VSS.
    set lpull [dict get $size(bank_pull) l]
    set lbleed [dict get $size(bank_bleed) l]
    foreach {bit first} {0 0 1 12 2 24} {
        set x0 [expr {26.0 + 0.83 * $first}]
        set xn [expr {$x0 + 0.83 * 4}]
        set xb [expr {$x0 + 0.83 * 5}]
        set xs [expr {$x0 + 0.83 * 11}]
        resistor pull$bit 0.35 $size(bank_pull) [expr {$x0 + 0.83 * 2}] [expr {$top - $lpull / 2}] 0
        resistor bleed$bit 0.35 $size(bank_bleed) [expr {$x0 + 0.83 * 8}] [expr {$top - $lbleed / 2}] h
        snake_head $xn [expr {$top - 2.16}] $top
        snake_head $xb [expr {$top - 2.16}] $top
        snake_head $x0 [expr {$top - $lpull}] [expr {$top - $lpull + 2.16}]
        snake_head $xs [expr {$top - $lbleed}] [expr {$top - $lbleed + 2.16}]

        # Take the band node to its track over the top
        rect metal1 [expr {$xn - 0.13}] [expr {$top - 2.12}] [expr {$xb + 0.13}] [expr {$top - 0.04}]
        set xm [expr {($xn + $xb) / 2.0}]
        set yl [dict get $line $bit]
        set xt [dict get $track $bit]
        stack $xm [expr {$top - 1.1}] 1 3
        wire metal3 0.4 $xm [expr {$top - 1.1}] $xm $yl
        wire metal3 0.4 $xt $yl $xm $yl
        via 3 $xt $yl
        lappend taps($bit) $yl

        # Drop the supply ends to the bottom lines
        rect metal1 [expr {$x0 - 0.13}] 0.34 [expr {$x0 + 0.13}] [expr {$top - $lpull + 0.3}]
        via 1 $x0 0.5
        rect metal1 [expr {$xs - 0.13}] 1.54 [expr {$xs + 0.13}] [expr {$top - $lbleed + 0.3}]
        via 1 $xs 1.7
        set last(pull) $x0
        set last(bleed) $xs
    }
    rect metal2 -6.0 0.3 [expr {$last(pull) + 0.2}] 0.7
    rect metal2 [expr {$xr2 - 0.4}] 1.5 [expr {$last(bleed) + 0.2}] 1.9

    # Draw the band tracks
    foreach bit {0 1 2} {
        set span [lsort -real [concat $taps($bit) $rows($bit)]]
        vbar metal4 0.4 [dict get $track $bit] [expr {[lindex $span 0] - 1.0}] [expr {[lindex $span end] + 0.3}]
    }
}

# Fixed tank capacitors on the centre line, XC4 the mirror of XC3
# The top plate joins its own side's bus on fourth metal and the bottom plate
# the other bus on third metal.
proc draw_fixed {} {
    global size bus
    foreach {name y orient sign} {fixed_tp -34.0 0 -1 fixed_tn -48.0 h 1} {
        place $name sky130_fd_pr__cap_mim_m3_1 $size(fixed) 0 $y $orient
        rect metal4 [expr {$sign * $bus}] [expr {$y - 2.0}] [expr {$sign * 1.5}] [expr {$y + 2.0}]
        wire metal3 0.6 [expr {-$sign * 3.0}] $y [expr {-$sign * $bus}] $y
        via 3 [expr {-$sign * $bus}] $y
    }
}

# Channel-level decoupling below the bank
# Two MOS rows on VVAR1 and one on VVAR2 sit between the two MIMs. Each row's
# strips drop to a tap line below it, and the levels arrive from the centre
# on third metal, VVAR1 at x = 8 and VVAR2 at x = -8, then cross on second metal.
proc draw_decap {yb} {
    global size level
    set rows [list cv1_a [expr {$yb - 12.0}] 3 cv1_b [expr {$yb - 35.0}] 3 cv2 [expr {$yb - 58.0}] 2]
    set last [expr {$yb - 69.3}]
    tap p -43.0 $yb 43.0 $yb
    foreach {name y fingers} $rows {
        mos $name sky130_fd_pr__nfet_01v8 [dict merge $size(decap_mos) [list nf $fingers botc 0]] 0 $y
        gate_bar $name top
        set tap [expr {$y - 11.3}]
        tap p -43.0 $tap 43.0 $tap
        for {set k 0} {$k <= $fingers} {incr k} {
            set x [strip_x $name $k]
            rect metal1 [expr {$x - 0.115}] $tap [expr {$x + 0.115}] [expr {$y - 9.5}]
        }
        lassign [pad_span $name top] y1 y2
        set gate($name) [expr {$name eq "cv2" ? [finger_x $name 1] : [finger_x $name 0]}]
        stack $gate($name) [expr {($y1 + $y2) / 2.0}] 1 2
    }
    foreach x {-43.0 43.0} {wire metal1 0.4 $x $last $x $yb}

    # Gate lines of the rows
    wire metal2 0.4 $gate(cv1_a) [expr {$yb - 35.0 + 10.3}] $gate(cv1_a) [expr {$yb + 1.5}]
    wire metal2 0.4 $gate(cv2) [expr {$yb - 58.0 + 10.3}] $gate(cv2) [expr {$yb + 4.0}]

    # Level lines from the centre
    wire metal3 0.4 8.0 [dict get $level VVAR1] 8.0 [expr {$yb + 1.5}]
    via 2 8.0 [dict get $level VVAR1]
    via 2 8.0 [expr {$yb + 1.5}]
    wire metal2 0.4 -44.0 [expr {$yb + 1.5}] 8.0 [expr {$yb + 1.5}]
    wire metal3 0.4 -8.0 [dict get $level VVAR2] -8.0 [expr {$yb + 4.0}]
    via 2 -8.0 [dict get $level VVAR2]
    via 2 -8.0 [expr {$yb + 4.0}]
    wire metal2 0.4 -8.0 [expr {$yb + 4.0}] 44.0 [expr {$yb + 4.0}]

    # MIMs on either side, top plates out past the bottom plates
    # The kit's MIM brings its bottom plate up to fourth metal along its right
    # edge, so the left MIM is flipped to keep that strip away from the stub.
    foreach {name x y side} [list decap_middle -67.0 [expr {$yb - 22.0}] -1 decap_high 61.5 [expr {$yb - 16.0}] 1] {
        place $name sky130_fd_pr__cap_mim_m3_1 $size($name) $x $y [expr {$side < 0 ? "h" : 0}]
        set half [expr {[dict get $size($name) w] / 2.0}]
        set xs [expr {$side * 44.0}]
        rect metal4 [expr {$x - $side * ($half - 4.0)}] [expr {$yb - 6.0}] [expr {$xs - $side * 0.3}] [expr {$yb - 4.0}]
        stack $xs [expr {$yb - 5.0}] 2 4
        set top [expr {$side < 0 ? $yb + 1.5 : $yb + 4.0}]
        wire metal2 0.4 $xs [expr {$yb - 5.0}] $xs $top
        set yv [expr {$y - 8.0}]
        wire metal3 0.6 [expr {$x - $side * $half}] $yv [expr {$side * 43.0}] $yv
        stack [expr {$side * 43.0}] $yv 1 3
    }

    # Ground from the low channel line
    foreach x {-12.0 12.0} {
        via 1 $x [dict get $level VSS]
        wire metal1 0.4 $x [dict get $level VSS] $x $yb
    }
}

# Tank buses from the coil pins down the block
proc draw_buses {bottom} {
    global bus bus_width
    foreach sign {-1 1} {
        set x [expr {$sign * $bus}]
        rect metal4 [expr {$x - $bus_width / 2}] $bottom [expr {$x + $bus_width / 2}] 8.0
    }
}

# Top cell
proc draw_top {} {
    draw_side
    draw_bank
    load vco
    draw_pair
    draw_fixed
    use vco_side side_tn 0 0 0
    use vco_side side_tp 0 0 h
    use vco_bank bank_tn $::bus $::bank 0
    use vco_bank bank_tp -$::bus $::bank h
    draw_buses -70.0
    draw_decap [expr {$::bank - 8.0}]

    # Join the bank lines of both sides
    foreach {y width} {0.5 0.4 23.8 1.6 27.13 0.4 27.87 0.4 34.53 0.4} {
        set y [expr {$::bank + $y}]
        rect metal2 -15.5 [expr {$y - $width / 2}] 15.5 [expr {$y + $width / 2}]
    }
    foreach x {-12.0 12.0} {via 1 $x [expr {$::bank + 23.8}]}

    # Low channels to the ground rail
    foreach x {-10.0 10.0} {wire metal2 0.6 $x [dict get $::level VSS] $x -16.0}

    # Ports
    label_at TP metal4 -$::bus 7.0 0.5
    label_at TN metal4 $::bus 7.0 0.5
    label_at VSS metal2 0 -16.0
    label_at NBIAS metal2 -18.5 -7.9 0.15
    foreach name {VCTRL VVAR1 VVAR2} {
        label_at $name metal2 0 [dict get $::level $name] 0.15
    }
    label_at VDDV metal2 0 [expr {$::bank + 0.5}] 0.15
    label_at B2 metal2 0 [expr {$::bank + 27.13}] 0.15
    label_at B0 metal2 0 [expr {$::bank + 27.87}] 0.15
    label_at B1 metal2 0 [expr {$::bank + 34.53}] 0.15
}

# Draw bottom-up, then write every cell and the GDS
write_block vco {
    draw_top
}
