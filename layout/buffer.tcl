# CML LO buffer layout

# Device sizes, one place for a resize
# The pair is one device whose first and last fingers are dummies, so w is the
# width per finger. The tail repeats the bias diode unit finger by finger.
set size(pair)   {w 4 l 0.15 nf 10}
set size(tail)   {w 5 l 1 nf 24}
set size(load)   {w 2.85 l 3}

source [file join [file dirname [info script]] draw.tcl]

# Buffer, tail at the bottom and loads at the top
# The pair's fingers run A A B B B B A A between dummies, so each side owns two
# inner drain strips and both outputs carry the same junction load.
proc draw_buffer {} {
    global size
    load buffer
    set yt 5.0
    set yp 13.5
    set yr 23.0
    set top 28.0
    set order {1 A 2 A 3 B 4 B 5 B 6 B 7 A 8 A}

    # Place the devices
    mos tail sky130_fd_pr__nfet_01v8 $size(tail) 0 $yt
    mos pair sky130_fd_pr__nfet_01v8 $size(pair) 0 $yp
    resistor load_n [dict get $size(load) w] $size(load) -2.4 $yr 0
    resistor load_p [dict get $size(load) w] $size(load) 2.4 $yr h

    # Tie the dummy ends
    dummy_tie pair 0 0 bottom
    dummy_tie pair 9 10 top
    foreach side {top bottom} {
        dummy_tie tail 0 0 $side
        dummy_tie tail 23 24 $side
    }

    # Strap the pair, each net's tracks joined into one wide strap
    foreach {net joined tracks} {
        TAIL {0 1 3 5 7 9 10} {-1.75 -1.25}
        OUTN {2 8} {-0.75 -0.25 0.25}
        OUTP {4 6} {0.75 1.25 1.75}
    } {
        foreach y $tracks {
            strap $joined pair [expr {$yp + $y}] -2.4 2.4
        }
        rect metal2 -2.53 [expr {$yp + [lindex $tracks 0]}] 2.53 [expr {$yp + [lindex $tracks end]}]
        set track($net) $tracks
    }

    # Run the gate lines, each input near on one side and far on the other
    set upper {}
    set lower {}
    foreach {finger device} $order {
        if {$finger % 2} {lappend upper $finger $device} else {lappend lower $finger $device}
    }
    gate_lines pair top [string map {A INP B INN} $upper] \
        [dict create INP [expr {$yp + 2.75}] INN [expr {$yp + 3.3}]] -3.8 3.8
    gate_lines pair bottom [string map {A INP B INN} $lower] \
        [dict create INN [expr {$yp - 2.75}] INP [expr {$yp - 3.3}]] -3.8 3.8

    # Bring the inputs from the bottom edge to both gate lines
    foreach {net x near far} [list INP -3.4 [expr {$yp + 2.75}] [expr {$yp - 3.3}] \
            INN 3.4 [expr {$yp + 3.3}] [expr {$yp - 2.75}]] {
        vbar metal3 0.4 $x 0 [expr {$near + 0.2}]
        via 2 $x $near
        via 2 $x $far
        label_at $net metal3 $x 0.2 0.2
    }

    # Strap the tail, VSS below TAIL
    set ground [concat 0 [strips tail 1] 24]
    set drains [lrange [strips tail 0] 1 end-1]
    foreach y {-2.1 -1.5 -0.9} {
        strap $ground tail [expr {$yt + $y}]
    }
    foreach y {0.3 0.9 1.5 2.1} {
        strap $drains tail [expr {$yt + $y}]
    }
    rect metal2 [strip_x tail 2] [expr {$yt + 0.3}] [strip_x tail 22] [expr {$yt + 2.1}]

    # Join the tail sources to a tapped ground rail
    rail p -16.0 16.0 1.0 -15.5 15.5
    plate tail 0 1.0 [expr {$yt - 0.9}]

    # Bias the tail gates from one line
    set fingers {}
    for {set f 1} {$f <= 22} {incr f} {
        lappend fingers $f NBIAS
    }
    gate_lines tail top $fingers [dict create NBIAS [expr {$yt + 3.25}]] \
        [expr {[finger_x tail 1] - 0.2}] [expr {[finger_x tail 22] + 0.2}]
    pad_caps tail bottom [dict keys $fingers]
    vbar metal3 0.4 0 0 [expr {$yt + 3.45}]
    via 2 0 [expr {$yt + 3.25}]
    label_at NBIAS metal3 0 0.2 0.2

    # Join the tail drains to the pair sources
    foreach x {-1.1 1.1} {
        vbar metal3 1.0 $x [expr {$yt - 0.2}] [expr {$yp - 0.95}]
        foreach dx {-0.2 0.2} {
            foreach y {0.3 0.9 1.5 2.1} {
                via 2 [expr {$x + $dx}] [expr {$yt + $y}]
            }
            foreach y $track(TAIL) {
                via 2 [expr {$x + $dx}] [expr {$yp + $y}]
            }
        }
    }

    # Ring the pair with taps, tied down to the ground plate
    tap_ring p -4.6 [expr {$yp - 4.5}] 4.6 [expr {$yp + 4.5}]
    foreach x {-4.6 4.6} {
        stack $x [expr {$yp - 4.5}] 1 3
        vbar metal3 0.6 $x 2.6 [expr {$yp - 4.5}]
        via 2 $x 3.0
        via 2 $x 3.6
    }

    # Take the outputs from the drain straps past the loads to the top edge
    # Both columns start at the lower strap, so the two wires are mirror images.
    foreach {net x} {OUTN -2.4 OUTP 2.4} {
        vbar metal3 0.8 $x [expr {$yp + [lindex $track(OUTN) 0] - 0.3}] $top
        foreach y $track($net) {
            foreach dx {-0.2 0.2} {
                via 2 [expr {$x + $dx}] [expr {$yp + $y}]
            }
        }
        label_at $net metal3 $x [expr {$top - 0.3}]
    }

    # Contact the load heads, outputs below and VDDV above
    set low [expr {$yr - 2.5}]
    set high [expr {$yr + 2.5}]
    foreach x {-2.4 2.4} {
        rect metal2 [expr {$x - 1.1}] [expr {$low - 0.6}] [expr {$x + 1.1}] [expr {$low + 0.6}]
        rect metal3 [expr {$x - 1.1}] [expr {$low - 0.6}] [expr {$x + 1.1}] [expr {$low + 0.6}]
        foreach dx {-0.9 -0.45 0 0.45 0.9} {
            foreach dy {-0.4 0.4} {
                via 1 [expr {$x + $dx}] [expr {$low + $dy}]
                via 2 [expr {$x + $dx}] [expr {$low + $dy}]
                via 1 [expr {$x + $dx}] [expr {$high + $dy}]
            }
        }
    }
    rect metal2 -6.0 [expr {$high - 0.8}] 6.0 [expr {$high + 0.8}]

    # Label the supplies
    label_at VDDV metal2 0 $high
    label_at VSS metal2 0 2.0
}

# Draw, then write every cell and the GDS
write_block buffer {
    draw_buffer
}
