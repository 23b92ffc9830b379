# LO core layout

# Device sizes, one place for a resize
# Each latch pair is one device whose first and last fingers are dummies, and
# the quad switch row holds all four switches, so w is the width per finger.
set size(latch_load)    {w 1.41 l 2}
set size(latch_sense)   {w 2 l 0.15 nf 10}
set size(latch_hold)    {w 2 l 0.15 nf 10}
set size(latch_clock)   {w 2.5 l 0.35 nf 10}
set size(latch_reset)   {w 2 l 0.15 nf 1}
set size(div_couple)    {w 14 l 14}
set size(div_bias)      {w 0.69 l 20}
set size(sb_cap)        {w 12 l 12}
set size(sb_res)        {w 0.35 l 20}
set size(sb_p)          {w 2 l 0.35 nf 8}
set size(sb_n)          {w 1 l 0.15 nf 6}
set size(amp_p)         {w 2 l 0.35 nf 4}
set size(amp_n)         {w 1 l 0.15 nf 3}
set size(out_p)         {w 2 l 0.15 nf 8}
set size(out_n)         {w 1 l 0.15 nf 8}
set size(tg_p)          {w 2 l 0.15 nf 2}
set size(tg_n)          {w 1 l 0.15 nf 2}
set size(tie_p)         {w 0.84 l 0.15 nf 1}
set size(tie_n)         {w 0.42 l 0.15 nf 1}
set size(drv_cap)       {w 16 l 16}
set size(quad_switch)   {w 4 l 0.15 nf 16}
set size(quad_dummy)    {w 4 l 0.15 nf 2}
set size(quad_bias)     {w 0.69 l 10}
set size(quad_hold)     {w 22 l 22}

source [file join [file dirname [info script]] draw.tcl]

# Switch quad
proc draw_quad {} {
    global size
    load quad
    set dummy 5.0

    # Place the switches between dummies
    mos switch sky130_fd_pr__nfet_01v8 $size(quad_switch) 0 0
    mos dummy_left sky130_fd_pr__nfet_01v8 $size(quad_dummy) -$dummy 0
    mos dummy_right sky130_fd_pr__nfet_01v8 $size(quad_dummy) $dummy 0

    # Tie every dummy terminal to VSS
    foreach x [list -$dummy $dummy] {
        rect metal1 [expr {$x - 0.595}] -2.39 [expr {$x + 0.595}] 2.39
    }
    wire metal1 0.4 -$dummy 2.39 -$dummy 5.6
    via 1 $dummy -2.2
    wire metal2 0.36 $dummy -2.2 11.5 -2.2
    via 1 11.5 -2.2

    # Strap the strips, four nets in turn
    set nets {OUTP RFP OUTN RFN}
    set track {OUTP -0.5 RFP 1.5 OUTN -1.5 RFN 0.5}
    foreach net $nets {
        set list {}
        for {set k [lsearch $nets $net]} {$k <= 16} {incr k 4} {lappend list $k}
        set ends($net) $list
    }
    strap $ends(OUTP) switch -0.5 -6.2
    strap $ends(OUTN) switch -1.5 {} 6.5
    strap $ends(RFP) switch 1.5 {} 13.0
    strap $ends(RFN) switch 0.5 {} 13.0

    # Gate bars, GP on even fingers below and GN on odd fingers above
    gate_bar switch bottom 0
    gate_bar switch top 0

    # Bias resistors, gate end on the left
    resistor bias_n 0.69 $size(quad_bias) 3.0 4.0 90
    resistor bias_p 0.69 $size(quad_bias) 3.0 -4.0 90
    wire metal1 0.4 -3.0 2.4 -3.0 4.0
    wire metal1 0.4 -3.0 -2.4 -3.0 -4.0
    wire metal1 0.4 9.0 -4.0 9.0 4.0

    # Guard ring
    tap_ring p -7.2 -5.6 11.5 5.6

    # Hold capacitors below the ring
    set y -18.5
    capacitor hold_p $size(quad_hold) -10.18 $y
    capacitor hold_n $size(quad_hold) 15.18 $y
    foreach {x ytrack cap} {-6.2 -0.5 hold_p 6.5 -1.5 hold_n} {
        stack $x $ytrack 2 3
        wire metal3 0.4 $x $ytrack $x -5.8
        via 3 $x -5.8
        lassign [mim_top $cap] x1 y1 x2 y2
        wire metal4 0.6 $x -5.8 $x [expr {$y2 - 0.5}]
    }
    foreach {x cap} {-3.0 hold_p 8.0 hold_n} {
        lassign [mim_bottom $cap] x1 y1 x2 y2
        stack $x -5.6 1 3
        wire metal3 0.4 $x -5.6 $x [expr {$y2 - 0.3}]
    }

    # Gate and bias pins on third metal
    stack -3.7 -4.0 1 3
    stack -2.3 4.0 1 3
    stack 9.0 -3.0 1 3
    label_at GP metal3 -3.7 -4.0
    label_at GN metal3 -2.3 4.0
    label_at VB metal3 9.0 -3.0
    label_at RFP metal2 13.0 1.5
    label_at RFN metal2 13.0 0.5
    label_at OUTP metal4 -6.2 -8.0
    label_at OUTN metal4 6.5 -8.0
    label_at VSS metal1 0 -5.6
}

# CML latch
# Each pair shares one diffusion in ABBA order, with a shorted dummy finger
# on either end tied to the end strip's own net.
# The sense row's outer strips and dummies sit on QN and the hold row's on QP,
# so both outputs carry the same junction load. Unequal loads skew the driver
# pair, and the quads then pass the LO to both RF pins in common mode.
proc draw_latch {} {
    global size
    load latch
    set yc 0.0
    set yh 5.5
    set ys 10.7
    set yr 16.4
    set order {1 A 2 B 3 B 4 A 5 A 6 B 7 B 8 A}

    # Place the pairs, clock row at the bottom
    mos clock sky130_fd_pr__nfet_01v8_lvt $size(latch_clock) 0 $yc
    mos hold sky130_fd_pr__nfet_01v8_lvt $size(latch_hold) 0 $yh
    mos sense sky130_fd_pr__nfet_01v8_lvt $size(latch_sense) 0 $ys
    mos reset sky130_fd_pr__nfet_01v8 $size(latch_reset) -4.5 $yh
    resistor load_n [dict get $size(latch_load) w] $size(latch_load) -1.3 $yr 0
    resistor load_p [dict get $size(latch_load) w] $size(latch_load) 1.3 $yr 0

    # Dummy ends
    foreach name {sense hold} {
        dummy_tie $name 0 0 bottom
        dummy_tie $name 9 10 top
    }
    foreach side {top bottom} {
        dummy_tie clock 0 0 $side
        dummy_tie clock 9 10 $side
    }
    pad_caps clock bottom {1 2 3 4 5 6 7 8}

    # Strap the rows, ends on the upper strap
    foreach {name y} [list sense $ys hold $yh] {
        strap {0 1 5 9 10} $name [expr {$y + 0.5}] -2.8 2.8
        strap {2 4 6 8} $name $y -2.8 2.8
        strap {3 7} $name [expr {$y - 0.5}] -2.8 2.8
    }
    strap {0 1 5 9 10} clock [expr {$yc + 0.5}] -3.6 3.6
    strap {3 7} clock $yc -3.6 3.6
    strap {2 4 6 8} clock [expr {$yc - 0.5}]
    plate clock 0 -2.7 [expr {$yc - 0.5}]
    rect metal2 [strip_x clock 2] -2.7 [strip_x clock 8] [expr {$yc - 0.5}]

    # Gate lines, near line first
    set top {}
    set bottom {}
    foreach {finger pair} $order {
        if {$finger % 2} {lappend top $finger $pair} else {lappend bottom $finger $pair}
    }
    gate_lines sense top [string map {A DP B DN} $top] [dict create DP [expr {$ys + 1.75}] DN [expr {$ys + 2.3}]] -3.8 3.8
    gate_lines sense bottom [string map {A DP B DN} $bottom] [dict create DP [expr {$ys - 1.75}] DN [expr {$ys - 2.3}]] -3.8 3.8
    gate_lines hold top [string map {A QN B QP} $top] [dict create QP [expr {$yh + 1.75}] QN [expr {$yh + 2.3}]] -2.8 2.8
    gate_lines hold bottom [string map {A QN B QP} $bottom] [dict create QP [expr {$yh - 1.75}] QN [expr {$yh - 2.3}]] -2.8 2.8
    gate_lines clock top [string map {A CKP B CKN} $order] [dict create CKP [expr {$yc + 2.0}] CKN [expr {$yc + 2.55}]] -4.5 4.5

    # Vertical nets on third metal
    foreach {net x ys1 ys2} [list \
            DP -3.6 [expr {$ys - 1.75}] [expr {$ys + 1.75}] \
            DN 3.6 [expr {$ys - 2.3}] [expr {$ys + 2.3}] \
            ST -2.2 [expr {$yc + 0.5}] $ys \
            SH 0.0 $yc $yh \
            QN -1.3 [expr {$yh - 2.3}] [expr {$yr - 2.0}] \
            QP 1.3 [expr {$yh - 1.75}] [expr {$yr - 2.0}]] {
        wire metal3 0.44 $x $ys1 $x $ys2
        set column($net) $x
    }
    foreach {net y} [list DP [expr {$ys - 1.75}] DP [expr {$ys + 1.75}] DN [expr {$ys - 2.3}] DN [expr {$ys + 2.3}] \
            ST [expr {$yc + 0.5}] ST $ys SH $yc SH $yh \
            QN [expr {$yh - 2.3}] QN [expr {$yh - 0.5}] QN [expr {$yh + 2.3}] QN [expr {$ys + 0.5}] \
            QP [expr {$yh - 1.75}] QP [expr {$yh + 0.5}] QP [expr {$yh + 1.75}] QP [expr {$ys - 0.5}]] {
        via 2 $column($net) $y
    }

    # Loads
    foreach {name x} {load_n -1.3 load_p 1.3} {
        stack $x [expr {$yr - 2.0}] 1 3
        via 1 $x [expr {$yr + 2.0}]
        wire metal2 0.4 $x [expr {$yr + 2.0}] $x 20.0
    }
    rect metal2 -3.0 19.7 3.0 20.3

    # Reset equalizer beside the hold row
    strap {1} reset [expr {$yh + 0.5}] {} -2.8
    strap {0} reset [expr {$yh - 0.5}] {} -2.8
    set x [finger_x reset 0]
    set pad [gate_bar reset top]
    vbar metal1 0.29 $x $pad [expr {$yh + 2.16}]
    stack $x [expr {$yh + 2.0}] 1 3
    gate_bar reset bottom

    # Ground rail with substrate taps
    rail p -7.0 7.0 -3.0 -5.8 5.8

    # Pins
    label_at VDDD metal2 0 20.0
    label_at VSS metal2 0 -3.0
    label_at DP metal3 -3.6 $ys
    label_at DN metal3 3.6 $ys
    label_at QP metal3 1.3 [expr {$yr - 2.0}]
    label_at QN metal3 -1.3 [expr {$yr - 2.0}]
    label_at CKP metal2 -4.2 [expr {$yc + 2.0}] 0.15
    label_at CKN metal2 4.2 [expr {$yc + 2.55}] 0.15
    label_at RST metal3 $x [expr {$yh + 2.0}]
}

# Divide-by-two, master on the left, slave turned half round on the right
proc draw_divider {} {
    global size
    load divider
    use latch master -7.0 0 v
    use latch slave 7.0 0 180

    # Close the loop on fourth metal, each line between two latch columns
    # Master columns sit at -7 plus the latch x and slave columns at 7 minus it.
    foreach {from to y} {-5.7 10.6 -9.2 -8.3 3.4 -10.0 5.7 -3.4 -10.8 8.3 -10.6 -11.6} {
        via 3 $from $y
        via 3 $to $y
        wire metal4 0.3 $from $y $to $y
    }

    # Bring the outputs below the loads
    foreach {name x} {IP -5.7 IN -8.3 QP 5.7 QN 8.3} {
        wire metal3 0.4 $x -14.4 $x -21.5
        label_at $name metal3 $x -21.2
    }

    # Supplies and reset
    rect metal2 -10.0 -20.3 10.0 -19.7
    stack -11.5 -7.5 3 4
    stack 11.5 -7.5 3 4
    wire metal4 0.4 -11.5 -7.5 11.5 -7.5
    label_at VDDD metal2 0 -20.0
    label_at VSS metal2 0 3.0
    label_at RST metal4 -11.5 -7.5

    # Clock lines, CKPI outside and CKNI inside
    foreach {x y bus} {-11.0 -2.0 5.0 11.0 -2.55 5.0 -3.0 -2.55 4.2 3.0 -2.0 4.2} {
        stack $x $y 2 4
        wire metal4 0.4 $x $y $x $bus
    }
    wire metal4 0.4 -11.0 5.0 11.0 5.0
    wire metal4 0.4 -3.0 4.2 5.0 4.2

    # Coupling capacitors and bias resistors
    capacitor couple_p $size(div_couple) -8.5 13.0
    capacitor couple_n $size(div_couple) 9.96 13.0
    # Tap each plate on its strap side, clear of the MIM edge
    wire metal3 0.3 -0.73 5.0 -0.73 6.0
    via 3 -0.73 5.0
    wire metal3 0.3 17.73 4.2 17.73 6.0
    wire metal3 0.4 5.0 4.2 17.73 4.2
    via 3 5.0 4.2
    resistor bias_p [dict get $size(div_bias) w] $size(div_bias) -14.0 21.7 90
    resistor bias_n [dict get $size(div_bias) w] $size(div_bias) 13.6 21.7 90
    foreach x {-3.0 2.6} {
        stack $x 21.7 1 3
        wire metal3 0.4 $x 21.7 $x 19.8
    }
    foreach x {-25.0 24.6} {
        stack $x 21.7 1 3
        wire metal3 0.4 $x 21.7 $x 22.7
    }
    wire metal3 0.4 -25.0 22.7 24.6 22.7
    label_at VCK metal3 0 22.7

    # Clock inputs on the top plates
    foreach {name x} {CKP -9.23 CKN 9.23} {
        wire metal4 0.6 $x 19.0 $x 24.0
        label_at $name metal4 $x 23.7
    }
}

# LO driver
proc draw_driver {} {
    global size
    load lo_driver
    set yp 0.0
    set yn -4.5
    set pup [expr {$yp + 0.5}]
    set plo [expr {$yp - 0.5}]
    set nup [expr {$yn + 0.25}]
    set nlo [expr {$yn - 0.25}]

    # Place the stages, PMOS row above NMOS row
    foreach {name device params x y} [list \
            sb_p sky130_fd_pr__pfet_01v8_lvt $size(sb_p) 3.0 $yp \
            sb_n sky130_fd_pr__nfet_01v8_lvt $size(sb_n) 3.0 $yn \
            amp_p sky130_fd_pr__pfet_01v8_lvt $size(amp_p) 8.0 $yp \
            amp_n sky130_fd_pr__nfet_01v8_lvt $size(amp_n) 8.0 $yn \
            out_p sky130_fd_pr__pfet_01v8 $size(out_p) 12.5 $yp \
            out_n sky130_fd_pr__nfet_01v8 $size(out_n) 12.5 $yn \
            tg_p sky130_fd_pr__pfet_01v8 $size(tg_p) 15.6 $yp \
            tg_n sky130_fd_pr__nfet_01v8 $size(tg_n) 15.6 $yn \
            tie_p sky130_fd_pr__pfet_01v8 $size(tie_p) 17.8 $yp \
            tie_n sky130_fd_pr__nfet_01v8 $size(tie_n) 17.8 $yn] {
        mos $name $device $params $x $y
    }

    # Supplies
    rect nwell -0.2 -1.9 19.0 3.0
    rail n -3.5 19.5 2.4 0.3 18.5
    rail p -3.5 19.5 -6.7 0.3 18.5

    # Strap the inverters, sources outside and drains inside
    foreach {p n x} {sb_p sb_n 3.7 amp_p amp_n 8.5 out_p out_n 13.3} {
        strap [strips $p 0] $p $pup
        plate $p 0 $pup 2.1
        strap [strips $n 0] $n $nlo
        plate $n 0 -6.4 $nlo
        wire metal2 0.26 $x $plo $x $nup
    }
    strap [strips sb_p 1] sb_p $plo
    strap [strips sb_n 1] sb_n $nup
    strap [strips amp_p 1] amp_p $plo
    strap [strips amp_n 1] amp_n $nup
    strap [strips out_p 1] out_p $plo {} [strip_x tg_p 1]
    strap [strips out_n 1] out_n $nup {} [strip_x tg_n 1]

    # Gates of the inverters
    foreach {p n x} {sb_p sb_n 2.5 amp_p amp_n 8.0 out_p out_n 11.7} {
        set top [gate_bar $p bottom]
        set bottom [gate_bar $n top]
        vbar metal1 0.26 $x $bottom $top
        gate_bar $p top
        gate_bar $n bottom
    }

    # Transmission gate, OUT inside and TIE outside
    via 1 [strip_x tg_p 1] $plo
    via 1 [strip_x tg_n 1] $nup
    strap [strips tg_p 0] tg_p $pup
    strap [strips tg_n 0] tg_n $nlo
    set x [strip_x tg_p 2]
    via 2 $x $pup
    via 2 $x $nlo
    wire metal3 0.4 $x $pup $x $nlo
    set top [gate_bar tg_p top]
    set x [finger_x tg_p 1]
    vbar metal1 0.29 $x $top 1.86
    stack $x 1.7 1 4
    set bottom [gate_bar tg_n bottom]
    set x [finger_x tg_n 0]
    vbar metal1 0.29 $x -5.96 $bottom
    stack $x -5.8 1 4
    gate_bar tg_p bottom
    gate_bar tg_n top

    # Weak tie inverter
    foreach {name y} {tie_p 0.0 tie_n -4.5} {
        via 1 [strip_x $name 0] $y
        via 1 [strip_x $name 1] $y
    }
    wire metal2 0.26 [strip_x tie_p 0] $yp [strip_x tie_p 0] 2.1
    wire metal2 0.26 [strip_x tie_n 0] $yn [strip_x tie_n 0] -6.4
    wire metal2 0.26 [strip_x tie_p 1] $yp [strip_x tie_p 1] -2.0
    wire metal2 0.26 [strip_x tie_n 1] $yn [strip_x tie_n 1] -2.0
    wire metal2 0.36 [strip_x tie_p 1] -2.0 19.5 -2.0
    set top [gate_bar tie_p bottom]
    set bottom [gate_bar tie_n top]
    vbar metal1 0.29 17.8 $bottom $top
    gate_bar tie_p top
    gate_bar tie_n bottom
    rect metal1 17.3 -3.2 17.8 -2.8
    stack 17.45 -3.0 1 3

    # TIE bus
    via 2 8.5 -3.0
    stack 11.7 -3.0 1 3
    wire metal3 0.3 8.5 -3.0 19.5 -3.0

    # Reset lines across the cell
    wire metal4 0.4 -3.5 1.7 19.5 1.7
    wire metal4 0.4 -3.5 -5.8 19.5 -5.8

    # Input coupling and feedback resistor
    capacitor sb_cap $size(sb_cap) 6.5 10.5
    resistor sb_res [dict get $size(sb_res) w] $size(sb_res) -1.2 9.2 0
    wire metal1 0.3 2.5 -2.5 -1.2 -2.5
    stack -1.2 -1.0 1 3
    wire metal3 0.4 -1.2 -1.0 -1.2 4.0
    rect metal3 -1.4 3.4 0.5 4.6
    wire metal2 0.36 -3.0 -2.0 3.7 -2.0
    wire metal2 0.36 3.7 -2.0 8.0 -2.0
    via 1 8.0 -2.0
    stack -1.2 20.2 1 3
    wire metal3 0.4 -3.0 20.2 -1.2 20.2
    wire metal3 0.4 -3.0 20.2 -3.0 -2.0
    via 2 -3.0 -2.0

    # Output coupling to the quad gates
    capacitor out_cap $size(drv_cap) 9.5 -17.5
    stack 13.3 -3.7 2 3
    wire metal3 0.4 13.3 -3.7 13.3 -7.6
    via 3 13.3 -7.6
    wire metal4 0.6 13.3 -7.6 13.3 -10.2

    # Pins
    label_at VDDD metal2 0.0 2.4
    label_at VSS metal2 0.0 -6.7
    label_at IN metal4 6.5 16.0
    label_at OUT metal4 13.3 -8.5
    label_at G metal3 9.5 -25.3
    label_at TIE metal3 19.3 -3.0
    label_at TIEB metal2 19.3 -2.0
    label_at RST metal4 19.3 -5.8
    label_at RSTB metal4 19.3 1.7
}

# Top cell, the Q half mirrors the I half about x = 0
proc draw_top {} {
    load lo_core
    set axis -32.0
    set yq -35.0
    set yd 47.0

    # Place the blocks
    use divider divider 0 $yd
    foreach {name x orient} [list li [expr {$axis - 20.5}] 0 lib [expr {$axis + 20.5}] h \
            lq [expr {20.5 - $axis}] h lqb [expr {-20.5 - $axis}] 0] {
        use lo_driver $name $x 0 $orient
    }
    use quad quad_i [expr {$axis + 3.0}] $yq 0
    use quad quad_q [expr {-$axis - 3.0}] $yq h

    # Bridge the driver rails and reset lines
    foreach {layer y} {metal2 2.4 metal2 -6.7 metal4 1.7 metal4 -5.8} {
        set h [expr {$layer eq "metal2" ? 0.3 : 0.2}]
        foreach {x1 x2} [list [expr {$axis - 1.0}] [expr {$axis + 1.0}] -8.0 8.0 \
                [expr {-$axis - 1.0}] [expr {1.0 - $axis}]] {
            rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
        }
    }

    # Cross the tie nets between the drivers of a pair
    foreach sign {-1 1} {
        set a [expr {$sign * $axis}]
        set m [expr {$sign * 1.0}]
        wire metal3 0.4 [expr {$a - $m * 0.85}] -3.0 [expr {$a - $m * 0.4}] -3.0
        wire metal3 0.4 [expr {$a - $m * 0.4}] -3.0 [expr {$a - $m * 0.4}] -2.0
        wire metal3 0.4 [expr {$a - $m * 0.4}] -2.0 [expr {$a + $m * 1.1}] -2.0
        via 2 [expr {$a + $m * 1.1}] -2.0
        wire metal2 0.36 [expr {$a - $m * 1.0}] -2.0 [expr {$a + $m * 0.1}] -2.0
        wire metal2 0.36 [expr {$a + $m * 0.1}] -2.0 [expr {$a + $m * 0.1}] -3.0
        wire metal2 0.36 [expr {$a + $m * 0.1}] -3.0 [expr {$a + $m * 1.1}] -3.0
        via 2 [expr {$a + $m * 1.1}] -3.0
    }

    # Divider outputs to the driver inputs, I side and its mirror
    foreach sign {-1 1} {
        foreach {out y drop} {5.7 23.0 18.0 8.3 24.0 46.0} {
            set x [expr {$sign * $out}]
            set xd [expr {$sign * $drop}]
            wire metal3 0.4 $x [expr {$yd - 21.5}] $x $y
            wire metal3 0.4 $x $y $xd $y
            via 3 $xd $y
            wire metal4 0.6 $xd $y $xd 16.0
        }
    }

    # Equal gate runs from each driver to its quad
    foreach sign {-1 1} {
        set a [expr {$sign * $axis}]
        foreach {tap pin stop name} {-2.23 -0.7 -39.0 G 2.23 0.7 -31.0 GB} {
            set xt [expr {$a + $sign * $tap}]
            set xp [expr {$a + $sign * $pin}]
            wire metal3 0.3 $xt -25.6 $xt -27.5
            wire metal3 0.4 $xt -27.5 $xp -27.5
            wire metal3 0.4 $xp -27.5 $xp $stop
            set net [expr {$sign < 0 ? "GQ" : "GI"}][expr {$name eq "GB" ? "B" : ""}]
            label_at $net metal3 [expr {($xt + $xp) / 2.0}] -27.5 0.2
        }
    }

    # RF and bias shared by both quads
    wire metal2 0.36 -16.0 [expr {$yq + 1.5}] 16.0 [expr {$yq + 1.5}]
    wire metal2 0.36 -16.0 [expr {$yq + 0.5}] 16.0 [expr {$yq + 0.5}]
    wire metal3 0.4 -20.0 [expr {$yq - 3.0}] 20.0 [expr {$yq - 3.0}]

    # Supplies and reset to the divider
    set ring [expr {$yq + 5.6}]
    wire metal3 0.4 -1.0 2.4 -1.0 [expr {$yd - 20.0}]
    via 2 -1.0 2.4
    via 2 -1.0 [expr {$yd - 20.0}]
    wire metal3 0.4 0.5 $ring 0.5 [expr {$yd + 3.0}]
    via 2 0.5 -6.7
    via 2 0.5 [expr {$yd + 3.0}]
    via 2 0.5 $ring
    wire metal2 0.36 -17.7 $ring 17.7 $ring
    via 1 -17.7 $ring
    via 1 17.7 $ring
    wire metal3 0.4 2.0 -5.8 2.0 [expr {$yd - 7.5}]
    via 3 2.0 -5.8
    via 3 2.0 [expr {$yd - 7.5}]

    # Ports
    foreach {name layer x y} [list \
            VDDD metal3 -1.0 10.0 VSS metal3 0.5 -15.0 \
            CKP metal4 -9.23 [expr {$yd + 23.7}] CKN metal4 9.23 [expr {$yd + 23.7}] \
            RST metal4 -4.0 -5.8 RSTB metal4 -4.0 1.7 \
            VCK metal3 0 [expr {$yd + 22.7}] VB metal3 0 [expr {$yq - 3.0}] \
            RFP metal2 0 [expr {$yq + 1.5}] RFN metal2 0 [expr {$yq + 0.5}] \
            IP metal4 [expr {$axis + 3.0 - 6.2}] [expr {$yq - 8.0}] \
            IN metal4 [expr {$axis + 3.0 + 6.5}] [expr {$yq - 8.0}] \
            QP metal4 [expr {-$axis - 3.0 + 6.2}] [expr {$yq - 8.0}] \
            QN metal4 [expr {-$axis - 3.0 - 6.5}] [expr {$yq - 8.0}]] {
        label_at $name $layer $x $y 0.2
    }
}

# Draw bottom-up, then write every cell and the GDS
write_block lo_core {
    draw_latch
    draw_divider
    draw_driver
    draw_quad
    draw_top
}
