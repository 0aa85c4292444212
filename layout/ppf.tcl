# Polyphase filter layout

units microns
drc off

# Take sizes from the schematic
set cap_sides {18.02 18.82 19.6 20.34}
set res_lengths {2.25 4.37 7.72 13.19}
set res_width 5.73
set bias_length 41.35
set input_side 24.85

# Ring boundaries from the input capacitors (b0) out to the VB ring (b5)
set bounds {61 87 113 139 165 219}
set arc_width 1.2
set half_arc [expr {$arc_width / 2.0}]
set turn 0

# Draw one device cell with the kit's generator
proc device {name generator parameters} {
    set values [dict merge [sky130::${generator}_defaults] $parameters]
    set values [sky130::${generator}_check $values]

    # The generators draw wrong sizes unless Magic is in internal units
    units internal
    cellname create $name
    pushstack $name
    sky130::${generator}_draw $values
    popstack
    units microns
}

# Turn a point by the current quarter turns, counter-clockwise about the centre
proc turned {x y} {
    global turn
    switch [expr {$turn % 4}] {
        0 {return [list $x $y]}
        1 {return [list [expr {-$y}] $x]}
        2 {return [list [expr {-$x}] [expr {-$y}]]}
        3 {return [list $y [expr {-$x}]]}
    }
}

proc frame_box {x1 y1 x2 y2} {
    lassign [turned $x1 $y1] ax ay
    lassign [turned $x2 $y2] bx by
    box values [expr {min($ax, $bx)}] [expr {min($ay, $by)}] \
        [expr {max($ax, $bx)}] [expr {max($ay, $by)}]
}

proc rect {layer x1 y1 x2 y2} {
    frame_box $x1 $y1 $x2 $y2
    paint $layer
}

proc tag {text layer x1 y1 x2 y2} {
    frame_box $x1 $y1 $x2 $y2
    label $text center $layer
}

# Place a device cell centred at (x, y), turned by angle (degrees, counter-clockwise) and the frame
proc place {cell x y angle} {
    global turn
    lassign [turned $x $y] px py
    set total [expr {($angle + 90 * $turn) % 360}]
    # Magic turns clockwise
    set orient [expr {(360 - $total) % 360}]
    box values $px $py $px $py
    getcell $cell $orient child 0 0 parent $px $py
}

# Vertical arc piece on metal 3 at x
proc arc {x y1 y2} {
    global half_arc
    rect metal3 [expr {$x - $half_arc}] $y1 [expr {$x + $half_arc}] $y2
}

# Join a resistor head on metal 1 to the arc at x, with side +1 for a head right of the arc
proc head_to_arc {x head_end side half_width} {
    global half_arc
    set near [expr {$x + $side * ($half_arc + 0.3)}]
    set far [expr {$x + $side * ($half_arc + 1.5)}]
    rect via2 [expr {$x - $half_arc}] -0.6 [expr {$x + $half_arc}] 0.6
    rect metal2 [expr {min($x - $half_arc, $far)}] -0.6 [expr {max($x + $half_arc, $far)}] 0.6
    rect via1 [expr {min($near, $far)}] -0.6 [expr {max($near, $far)}] 0.6
    rect metal1 [expr {min($near, $head_end)}] [expr {-$half_width}] \
        [expr {max($near, $head_end)}] $half_width
}

# Tie both heads of a dummy (centred at y across a row along x) to its guard ring on local interconnect
proc tie_dummy {x_centre y half_length half_width} {
    foreach side {-1 1} {
        set inner [expr {$x_centre + $side * ($half_length + 1.9)}]
        set outer [expr {$x_centre + $side * ($half_length + 2.65)}]
        rect locali [expr {min($inner, $outer)}] [expr {$y - $half_width}] \
            [expr {max($inner, $outer)}] [expr {$y + $half_width}]
    }
}

# Device cells
for {set n 0} {$n < 4} {incr n} {
    set side [lindex $cap_sides $n]
    device ppf_c[expr {$n + 1}] sky130_fd_pr__cap_mim_m3_1 [list w $side l $side]
    device ppf_r[expr {$n + 1}] sky130_fd_pr__res_high_po_5p73 \
        [list w $res_width l [lindex $res_lengths $n] nx 3]
}
device ppf_rb sky130_fd_pr__res_high_po_0p69 [list w 0.69 l $bias_length nx 3]
device ppf_cin sky130_fd_pr__cap_mim_m3_1 [list w $input_side l $input_side nx 4 ny 2]

cellname create ppf
load ppf
box values 0 0 0 0

# Input capacitors, RFP above the centre and RFN turned half a turn below
set pitch_x [expr {$input_side + 1.86 + 1.2}]
set array_half [expr {(4 * $pitch_x - 1.2) / 2.0}]
set array_bottom 5.0
set array_top [expr {$array_bottom + 2 * ($input_side + 0.4) + 1.2}]
set b0 [lindex $bounds 0]
foreach {half port} {0 RFP 2 RFN} {
    set turn $half
    place ppf_cin 0 [expr {($array_bottom + $array_top) / 2.0}] 0

    # Join bottom plates under the array
    rect metal3 [expr {-$array_half}] 1.8 $array_half [expr {$array_bottom + 0.5}]

    # Join top plates to both input arcs
    for {set column 0} {$column < 4} {incr column} {
        set plate [expr {-$array_half + $column * $pitch_x + 12.625}]
        rect metal4 [expr {$plate - 4}] [expr {$array_top - 1.0}] [expr {$plate + 4}] [expr {$array_top + 1.4}]
    }
    rect metal4 [expr {-$array_half}] [expr {$array_top + 1.2}] [expr {$b0 + $half_arc}] [expr {$array_top + 2.7}]
    foreach x {-30 30} {
        rect metal4 [expr {$x - 2}] [expr {$array_top + 1.2}] [expr {$x + 2}] [expr {$b0 + $half_arc}]
        rect via3 [expr {$x - 2}] [expr {$b0 - $half_arc}] [expr {$x + 2}] [expr {$b0 + $half_arc}]
    }
    rect via3 [expr {$b0 - $half_arc}] [expr {$array_top + 1.2}] [expr {$b0 + $half_arc}] [expr {$array_top + 2.7}]

    # Take the RF input out on metal 5, clear of the resistors
    rect via3 -16.0 2.0 -14.5 3.8
    rect metal4 -16.0 2.0 -11.5 3.8
    rect via4 -13.5 1.8 -11.5 3.8
    set edge [expr {[lindex $bounds 5] + 6}]
    rect metal5 -13.5 1.8 -11.5 $edge
    tag $port metal5 -13.5 [expr {$edge - 2}] -11.5 $edge
}

# Draw the 0 phase quarter (right side) and turn it about the centre for the other three.
# Each stage is a ring with its resistors at the side middles and its MIMs at the corners,
# so each node is one side of a square and no two nodes cross.
set b4 [lindex $bounds 4]
set b5 [lindex $bounds 5]
for {set turn 0} {$turn < 4} {incr turn} {

    # Run each arc from a corner MIM's top-plate tap, past the resistors, into the next ring's corner
    for {set n 0} {$n <= 4} {incr n} {
        set b [lindex $bounds $n]
        if {$n == 0} {
            set low [expr {-($b - 4)}]
        } else {
            set previous [lindex $bounds [expr {$n - 1}]]
            set side [lindex $cap_sides [expr {$n - 1}]]
            set centre [expr {$previous - $half_arc + $side / 2.0 + 0.93}]
            set low [expr {-($centre + 2.5)}]
        }
        if {$n == 4} {
            set high 5
        } else {
            set high [expr {$b + 3}]
        }
        arc $b $low $high
    }

    for {set n 1} {$n <= 4} {incr n} {
        set inner [lindex $bounds [expr {$n - 1}]]
        set outer [lindex $bounds $n]
        set side [lindex $cap_sides [expr {$n - 1}]]
        set length [lindex $res_lengths [expr {$n - 1}]]

        # Corner MIM, bottom plate on the inner arc, top plate up to the outer arc
        set centre [expr {$inner - $half_arc + $side / 2.0 + 0.93}]
        place ppf_c$n $centre $centre 0
        rect metal4 [expr {$centre - 2}] [expr {$centre + $side / 2.0 - 1}] \
            [expr {$centre + 2}] [expr {$outer + $half_arc}]
        rect via3 [expr {$centre - 2}] [expr {$outer - $half_arc}] [expr {$centre + 2}] [expr {$outer + $half_arc}]

        # Resistor row across the ring, a dummy at each end
        set middle [expr {($inner + $outer) / 2.0}]
        place ppf_r$n $middle 0 90
        set half_length [expr {$length / 2.0}]
        head_to_arc $inner [expr {$middle - $half_length - 1.0}] 1 2.0
        head_to_arc $outer [expr {$middle + $half_length + 1.0}] -1 2.0
        foreach y {-6.21 6.21} {
            tie_dummy $middle $y $half_length 1.5
        }
    }

    # Bias resistor row out to the VB ring
    set middle [expr {($b4 + $b5) / 2.0}]
    set half_length [expr {$bias_length / 2.0}]
    place ppf_rb $middle 0 90
    head_to_arc $b4 [expr {$middle - $half_length - 1.0}] 1 0.295
    head_to_arc $b5 [expr {$middle + $half_length + 1.0}] -1 0.295
    foreach y {-1.17 1.17} {
        tie_dummy $middle $y $half_length 0.325
    }
    arc $b5 [expr {-$b5 - $half_arc}] [expr {$b5 + $half_arc}]

    # Bring the guard ring out to a VSS pad
    set ring_end [expr {$middle + $half_length + 2.56}]
    rect locali [expr {$ring_end - 0.1}] 1.0 [expr {$ring_end + 1.6}] 2.0
    rect metal1 [expr {$ring_end + 0.6}] 0.9 [expr {$b5 + 6}] 2.1
    rect mcon [expr {$ring_end + 0.7}] 1.0 [expr {$ring_end + 1.6}] 2.0
    tag VSS metal1 [expr {$b5 + 4}] 1.0 [expr {$b5 + 6}] 2.0
}

# Port labels
set turn 0
foreach port {R0 R90 R180 R270} {
    tag $port metal3 [expr {$b4 - $half_arc}] 2.0 [expr {$b4 + $half_arc}] 4.0
    incr turn
}
tag VB metal3 [expr {$b5 - $half_arc}] 10 [expr {$b5 + $half_arc}] 12

# Write the cell
select top cell
gds write ppf
quit -noprompt
