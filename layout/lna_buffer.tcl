# lna_buffer layout: follower M3 above six rows of the current sink M4

cellname create lna_buffer
load lna_buffer

source [file join [file dirname [info script]] draw.tcl]

# Via1 filling the box with both metals. The cut area is 0.03 um shorter at
# each end of the long side, which gives the 0.085 um end enclosure there.
proc via_box {x1 y1 x2 y2} {
    rect metal1 $x1 $y1 $x2 $y2
    rect metal2 $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect via1 [expr {$x1 + 0.03}] $y1 [expr {$x2 - 0.03}] $y2
    } else {
        rect via1 $x1 [expr {$y1 + 0.03}] $x2 [expr {$y2 - 0.03}]
    }
}

# A column of via1 on the diffusion stripe centred at x
proc stripe_via {x y1 y2} {
    via_box [expr {$x - 0.13}] $y1 [expr {$x + 0.13}] $y2
}

# Kit device whose guard ring has its lower left corner at x y
proc device {name x y type args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args guard 1
}

# Generator geometry in um, relative to a ring's lower left corner. These
# and the pad offsets below were read from the generator's output and hold
# only for these device sizes.
set m4_width 21.78
set m4_height 2.98
set m4_pitch 1.29
set m3_width 16.5
set m3_pitch 0.48
set stripe0 0.57

set rows 6
set fingers 16

# M3 sits right-aligned above the sink, 0.46 um clear of its top ring
# because rings of unequal width must not share a side.
set m3_x [expr {$m4_width - $m3_width}]
set m3_y [expr {$rows * $m4_height + 0.46}]

set spine_x1 22.2
set spine_x2 23.0
set vbs_x1 -0.8
set vbs_x2 -0.4
set left -0.8
set right 23.6

# Current sink: one ring a row, rows sharing their ring sides
for {set row 0} {$row < $rows} {incr row} {
    device M4_$row 0 [expr {$row * $m4_height}] sky130_fd_pr__nfet_01v8 \
        w 1.72 l 1 nf $fingers botc 0 viagb 100 viagt 100
}

# M4 sources run straight into the ring below them
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $m4_height}]
    for {set stripe 0} {$stripe <= $fingers} {incr stripe 2} {
        set x [expr {$stripe0 + $stripe * $m4_pitch}]
        rect metal1 [expr {$x - 0.115}] $y [expr {$x + 0.115}] [expr {$y + 0.5}]
    }
}

# M4 drains: a narrow metal2 strap a row out to the spine
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $m4_height + 1.335}]
    for {set stripe 1} {$stripe < $fingers} {incr stripe 2} {
        stripe_via [expr {$stripe0 + $stripe * $m4_pitch}] [expr {$y - 0.32}] [expr {$y + 0.32}]
    }
    rect metal2 [expr {$stripe0 + $m4_pitch - 0.13}] [expr {$y - 0.32}] $spine_x2 [expr {$y + 0.32}]
}

# vbs: a metal1 bar over every row's gate pads, out on metal2 at the left
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $m4_height}]
    rect metal1 0.735 [expr {$y + 2.355}] [expr {1.695 + ($fingers - 1) * $m4_pitch}] [expr {$y + 2.585}]
    via_box 1.04 [expr {$y + 2.34}] 1.36 [expr {$y + 2.6}]
    rect metal2 $vbs_x1 [expr {$y + 2.34}] 1.36 [expr {$y + 2.6}]
}
rect metal2 $vbs_x1 2.34 $vbs_x2 [expr {($rows - 1) * $m4_height + 2.6}]

# Follower. Its short gates take their contacts on alternate ends, so tank
# has a bar on each side, joined outside the ring on the left.
device M3 $m3_x $m3_y sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 32 \
    viagb 100 viagt 100

# Odd stripes are out and even ones vdda, both end stripes included
set out_y1 [expr {$m3_y + 0.97}]
set out_y2 [expr {$m3_y + 2.63}]
set vdda_y1 [expr {$m3_y + 3.57}]
set vdda_y2 [expr {$m3_y + 5.63}]
for {set stripe 0} {$stripe <= 32} {incr stripe} {
    set x [expr {$m3_x + $stripe0 + $stripe * $m3_pitch}]
    if {$stripe % 2} {
        stripe_via $x $out_y1 $out_y2
    } else {
        stripe_via $x $vdda_y1 $vdda_y2
    }
}
rect metal2 [expr {$m3_x + $stripe0 + $m3_pitch - 0.13}] $out_y1 $spine_x2 $out_y2
rect metal2 [expr {$m3_x + $stripe0 - 0.13}] $vdda_y1 $right $vdda_y2

# tank bars and their link
set bar_left [expr {$m3_x + 0.665}]
rect metal1 $bar_left [expr {$m3_y + 0.395}] [expr {$bar_left + 30 * $m3_pitch + 0.29}] [expr {$m3_y + 0.625}]
rect metal1 [expr {$bar_left + 0.48}] [expr {$m3_y + 5.945}] [expr {$bar_left + 31 * $m3_pitch + 0.29}] [expr {$m3_y + 6.175}]
set tank_x1 [expr {$m3_x - 0.8}]
set tank_x2 [expr {$m3_x - 0.5}]
via_box [expr {$bar_left - 0.015}] [expr {$m3_y + 0.38}] [expr {$bar_left + 0.305}] [expr {$m3_y + 0.64}]
via_box [expr {$bar_left + 0.465}] [expr {$m3_y + 5.93}] [expr {$bar_left + 0.785}] [expr {$m3_y + 6.19}]
rect metal2 $tank_x1 [expr {$m3_y + 0.38}] [expr {$bar_left + 0.305}] [expr {$m3_y + 0.64}]
rect metal2 $tank_x1 [expr {$m3_y + 5.93}] [expr {$bar_left + 0.785}] [expr {$m3_y + 6.19}]
rect metal2 $tank_x1 [expr {$m3_y + 0.38}] $tank_x2 [expr {$m3_y + 6.19}]

# out spine down the right side
rect metal2 $spine_x1 1.015 $spine_x2 $out_y2

# vssa: bottom rail, and metal1 across the gap under M3's ring
rect metal1 $left -0.585 $right 0.115
rect metal1 $m3_x [expr {$rows * $m4_height}] $m4_width $m3_y

# Ports in the schematic's order
pin tank metal2 $tank_x1 [expr {$m3_y + 3.0}] $tank_x2 [expr {$m3_y + 3.5}] 1
pin out metal2 $spine_x1 8.0 $spine_x2 9.0 2
pin vbs metal2 $vbs_x1 8.0 $vbs_x2 9.0 3
pin vdda metal2 [expr {$right - 0.5}] $vdda_y1 $right $vdda_y2 4
pin vssa metal1 $left -0.585 $right 0.115 5

writeall force lna_buffer {*}[cellname list children lna_buffer]
gds write lna_buffer
quit -noprompt
