# Passive mixer switch core

# List the switches in slot order (input, phase, RF node). Every input, phase and
# RF node has its centroid at the middle of the row, and the four slots of each
# input lie as far from the middle in sum. Slots 0 and 17 hold dummies.
set switches {
    {IP P270 R90}  {QN P90  R0}   {IN P180 R0}   {QP P0   R270}
    {QP P90  R180} {IN P270 R270} {QN P0   R90}  {IP P180 R180}
    {IN P0   R180} {QP P180 R90}  {IP P90  R270} {QN P270 R180}
    {QN P180 R270} {IP P0   R0}   {QP P270 R0}   {IN P90  R90}
}

set pitch 3.06
set slots [expr {[llength $switches] + 2}]
set left -1.615
set right [expr {($slots - 1) * $pitch + 1.73}]
set center [expr {($slots - 1) * $pitch / 2.0}]

# Set the bus tracks (centre y, half height). The inputs run over the devices,
# I on the outer tracks and Q on the inner ones, so I and Q tap the source strips
# at the same mean distance from the drain side.
array set track {
    IP   {1.8 0.45}   QP   {0.6 0.45}   QN   {-0.6 0.45}  IN   {-1.8 0.45}
    R0   {-4.3 0.75}  R90  {-6.2 0.75}  R180 {-8.1 0.75}  R270 {-10.0 0.75}
    P0   {-11.6 0.5}  P90  {-13.0 0.5}  P180 {-14.4 0.5}  P270 {-15.8 0.5}
}
set rfBottom -10.75
set loBottom -16.3
set sources {-0.96 0 0.96}
set drains {-0.48 0.48}

proc rect {layer x0 y0 x1 y1} {
    box ${x0}um ${y0}um ${x1}um ${y1}um
    paint $layer
}

# Draw one switch with the kit's generator, in a cell of its own, because the
# generator always draws at the origin of the cell being edited
load mixer_core_nfet -silent
sky130::sky130_fd_pr__nfet_01v8_draw [dict merge [sky130::sky130_fd_pr__nfet_01v8_defaults] {
    w 5 l 0.15 nf 4 m 1 guard 1 glc 1 grc 1 gtc 1 gbc 1
}]
save mixer_core_nfet

# Place the switches and dummies in a row, guard rings overlapping
puts "mixer_core: placing $slots devices"
load mixer_core -silent
snap internal
for {set slot 0} {$slot < $slots} {incr slot} {
    set x [expr {$slot * $pitch}]
    box ${x}um 0um ${x}um 0um
    getcell mixer_core_nfet child 0 0
}

# Draw the buses, all of one length
puts "mixer_core: wiring"
foreach net [array names track] {
    lassign $track($net) y half
    rect metal3 $left [expr {$y - $half}] $right [expr {$y + $half}]
}

# Tie the guard rings to the VSS rail
rect mcon $left 3.2 [expr {($slots - 1) * $pitch + 1.615}] 3.37
rect metal1 [expr {$left - 0.1}] 3.1 [expr {$right}] 3.6

for {set slot 0} {$slot < $slots} {incr slot} {
    set x [expr {$slot * $pitch}]
    set dummy [expr {$slot == 0 || $slot == $slots - 1}]

    # Widen the source and drain strips and lift them to metal2
    foreach dx [concat $sources $drains] {
        set xs [expr {$x + $dx}]
        rect metal1 [expr {$xs - 0.13}] -2.5 [expr {$xs + 0.13}] 2.5
        rect via1 [expr {$xs - 0.13}] -2.4 [expr {$xs + 0.13}] 2.4
    }

    # Join the gate contacts at both ends to the strap on the right
    rect metal1 [expr {$x - 0.385}] 2.66 [expr {$x + 1.73}] 2.89
    rect metal1 [expr {$x - 0.865}] -2.89 [expr {$x + 1.73}] -2.66

    if {$dummy} {
        # Short gate, source and drain of a dummy to VSS
        rect metal1 [expr {$x + 1.33}] -2.89 [expr {$x + 1.73}] 3.6
        rect metal2 [expr {$x - 1.09}] -2.55 [expr {$x + 1.09}] 3.6
        rect via1 [expr {$x - 1.0}] 3.22 [expr {$x + 1.0}] 3.48
        continue
    }
    lassign [lindex $switches [expr {$slot - 1}]] output phase rf

    # Source strips, tapped under their own input bus
    lassign $track($output) y half
    foreach dx $sources {
        set xs [expr {$x + $dx}]
        rect metal2 [expr {$xs - 0.14}] -2.55 [expr {$xs + 0.14}] 2.55
        rect via2 [expr {$xs - 0.14}] [expr {$y - $half + 0.05}] [expr {$xs + 0.14}] [expr {$y + $half - 0.05}]
    }

    # Drain strips down into a plate that reaches the last RF track
    foreach dx $drains {
        set xs [expr {$x + $dx}]
        rect metal2 [expr {$xs - 0.13}] -2.9 [expr {$xs + 0.13}] 2.55
    }
    rect metal2 [expr {$x - 1.09}] $rfBottom [expr {$x + 1.09}] -2.75
    lassign $track($rf) y half
    rect via2 [expr {$x - 1.0}] [expr {$y - $half + 0.05}] [expr {$x + 1.0}] [expr {$y + $half - 0.05}]

    # Gate strap down to the last LO track, tapped at its own phase
    rect metal1 [expr {$x + 1.33}] $loBottom [expr {$x + 1.73}] 2.89
    lassign $track($phase) y half
    rect metal2 [expr {$x + 1.33}] [expr {$y - 0.3}] [expr {$x + 1.73}] [expr {$y + 0.3}]
    rect via1 [expr {$x + 1.40}] [expr {$y - 0.13}] [expr {$x + 1.66}] [expr {$y + 0.13}]
    rect via2 [expr {$x + 1.39}] [expr {$y - 0.14}] [expr {$x + 1.67}] [expr {$y + 0.14}]
}

# Label the ports at the middle of each bus, so the taps of each input lie
# symmetrically about its port
set index 0
foreach net {R0 R90 R180 R270 P0 P90 P180 P270 IP IN QP QN} {
    lassign $track($net) y half
    set x $center
    if {[string match P* $net]} {
        # Keep the label off the gate vias in the middle gap
        set x [expr {$center + $pitch / 2.0}]
    }
    box ${x}um ${y}um ${x}um ${y}um
    label $net c metal3
    port make [incr index]
}
box ${center}um 3.5um ${center}um 3.5um
label VSS c metal1
port make [incr index]

# Check and write
select top cell
drc check
drc catchup
puts "mixer_core: [drc list count total] DRC errors in Magic"
puts "mixer_core: bounding box [box values]"
save mixer_core
gds write mixer_core
quit -noprompt
