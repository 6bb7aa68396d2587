# lna_buffer layout: follower M3 above three rows of the current sink M4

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
# only for these device sizes and contact settings.
set m4_width 20.49
set m4_height 2.56
set m4_pitch 1.29
set m3_width 16.5
set m3_pitch 0.48
set stripe0 0.57

set rows 3
set fingers 15

# M3 sits above the sink, 0.46 um clear of its top ring because rings of
# unequal width must not share a side.
set m3_y [expr {$rows * $m4_height + 0.46}]

# Current sink. Even stripes are out, with metal1 on their lower part only,
# and odd ones vssa, with none.
for {set row 0} {$row < $rows} {incr row} {
    device M4_$row 0 [expr {$row * $m4_height}] sky130_fd_pr__nfet_01v8 \
        w 1.3 l 1 nf $fingers botc 0 viasrc 0 viadrn +40 viagb 100 viagt 100
}

# M4 sources on local interconnect into the ring below
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $m4_height}]
    for {set stripe 1} {$stripe <= $fingers} {incr stripe 2} {
        set x [expr {$stripe0 + $stripe * $m4_pitch}]
        rect locali [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.5}]
    }
}

# vbs: a metal1 bar over every row's gate pads, out on metal2 at the right
set vbs_x1 20.9
set vbs_x2 21.3
set pad_right [expr {1.695 + ($fingers - 1) * $m4_pitch}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $m4_height}]
    rect metal1 0.735 [expr {$y + 1.935}] $pad_right [expr {$y + 2.165}]
    via_box [expr {$pad_right - 0.4}] [expr {$y + 1.92}] [expr {$pad_right - 0.08}] [expr {$y + 2.18}]
    rect metal2 [expr {$pad_right - 0.4}] [expr {$y + 1.92}] $vbs_x2 [expr {$y + 2.18}]
}
rect metal2 $vbs_x1 1.92 $vbs_x2 [expr {($rows - 1) * $m4_height + 2.18}]

# Follower. Out takes metal1 only at the bottom of its stripes and vdda
# only at the top, so the two never run side by side on metal1.
device M3 0 $m3_y sky130_fd_pr__nfet_01v8 w 5 l 0.15 nf 32 \
    viasrc +20 viadrn -20 viagb 100 viagt 100

# out strap along the bottom of M3, vdda strap along its top
set out_y1 [expr {$m3_y + 0.87}]
set out_y2 [expr {$m3_y + 1.87}]
set vdda_y1 [expr {$m3_y + 4.70}]
set vdda_y2 [expr {$m3_y + 5.70}]
for {set stripe 0} {$stripe <= 32} {incr stripe} {
    set x [expr {$stripe0 + $stripe * $m3_pitch}]
    if {$stripe % 2} {
        stripe_via $x $out_y1 $out_y2
    } else {
        stripe_via $x $vdda_y1 $vdda_y2
    }
}

# out columns: one metal2 line over each M4 drain column, up into the strap
set column_last [expr {$stripe0 + ($fingers - 1) * $m4_pitch}]
for {set stripe 0} {$stripe < $fingers} {incr stripe 2} {
    set x [expr {$stripe0 + $stripe * $m4_pitch}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $m4_height}]
        stripe_via $x [expr {$y + 0.475}] [expr {$y + 0.995}]
    }
    rect metal2 [expr {$x - 0.13}] 0.475 [expr {$x + 0.13}] $out_y2
}
rect metal2 [expr {$stripe0 - 0.13}] $out_y1 [expr {$column_last + 0.13}] $out_y2
set vdda_right [expr {$stripe0 + 32 * $m3_pitch + 0.13}]
rect metal2 [expr {$stripe0 - 0.13}] $vdda_y1 $vdda_right $vdda_y2

# tank bars, joined on metal1 outside the ring on the left
set tank_x1 -0.8
set tank_x2 -0.5
set bar_left 0.665
rect metal1 $tank_x1 [expr {$m3_y + 0.395}] [expr {$bar_left + 30 * $m3_pitch + 0.29}] [expr {$m3_y + 0.625}]
rect metal1 $tank_x1 [expr {$m3_y + 5.945}] [expr {$bar_left + 31 * $m3_pitch + 0.29}] [expr {$m3_y + 6.175}]
rect metal1 $tank_x1 [expr {$m3_y + 0.395}] $tank_x2 [expr {$m3_y + 6.175}]

# vssa: bottom rail, and two links from M4's top ring up to M3's
set left -0.8
set right $vbs_x2
rect metal1 $left -0.585 $right 0.115
foreach {x1 x2} {1.2 2.5 14.0 15.4} {
    rect metal1 $x1 [expr {$rows * $m4_height}] $x2 $m3_y
}

# Ports in the schematic's order
pin tank metal1 $tank_x1 [expr {$m3_y + 3.0}] $tank_x2 [expr {$m3_y + 3.5}] 1
pin out metal2 [expr {$column_last - 0.37}] $out_y1 [expr {$column_last + 0.13}] $out_y2 2
pin vbs metal2 $vbs_x1 4.0 $vbs_x2 5.0 3
pin vdda metal2 [expr {$vdda_right - 0.5}] $vdda_y1 $vdda_right $vdda_y2 4
pin vssa metal1 $left -0.585 $right 0.115 5

writeall force lna_buffer {*}[cellname list children lna_buffer]
gds write lna_buffer
quit -noprompt
