# lna_buffer layout: follower M3 above two rows of the current sink M4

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
set m4_width [expr {1.29 * 23 + 1.14}]
set m4_height 2.56
set m4_pitch 1.29
set m3_pitch 0.48
set stripe0 0.57

set rows 2
set fingers 23
set m3_fingers 64
set m3_finger 2.5

# M3 sits above the sink, 0.46 um clear of its top ring because rings of
# unequal width must not share a side.
set m3_y [expr {$rows * $m4_height + 0.46}]
set diffusion_y [expr {$m3_y + 0.785}]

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
set vbs_x1 [expr {$m4_width + 0.41}]
set vbs_x2 [expr {$m4_width + 0.81}]
set pad_right [expr {1.695 + ($fingers - 1) * $m4_pitch}]
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $m4_height}]
    rect metal1 0.735 [expr {$y + 1.935}] $pad_right [expr {$y + 2.165}]
    via_box [expr {$pad_right - 0.4}] [expr {$y + 1.92}] [expr {$pad_right - 0.08}] [expr {$y + 2.18}]
    rect metal2 [expr {$pad_right - 0.4}] [expr {$y + 1.92}] $vbs_x2 [expr {$y + 2.18}]
}
rect metal2 $vbs_x1 1.92 $vbs_x2 [expr {($rows - 1) * $m4_height + 2.18}]

# Follower. Out takes metal1 only at the bottom of its stripes and vdda
# only at the top, so the two never run side by side on metal1. The gate
# pads alternate between the ends of the fingers, even fingers at the bottom.
device M3 0 $m3_y sky130_fd_pr__nfet_01v8 w $m3_finger l 0.15 nf $m3_fingers \
    viasrc +20 viadrn -20 viagb 100 viagt 100

# out strap along the bottom of M3, vdda strap along its top. Each is just
# tall enough for two via1 cuts a stripe and no taller, because a strap over
# the other net's stripes adds to out's capacitance.
set out_y1 [expr {$m3_y + 0.87}]
set out_y2 [expr {$m3_y + 1.51}]
set vdda_y1 [expr {$m3_y + 2.56}]
set vdda_y2 [expr {$m3_y + 3.20}]
for {set stripe 0} {$stripe <= $m3_fingers} {incr stripe} {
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
set out_right [expr {max($column_last, $stripe0 + ($m3_fingers - 1) * $m3_pitch) + 0.13}]
rect metal2 [expr {$stripe0 - 0.13}] $out_y1 $out_right $out_y2
set vdda_right [expr {$stripe0 + $m3_fingers * $m3_pitch + 0.13}]
rect metal2 [expr {$stripe0 - 0.13}] $vdda_y1 $vdda_right $vdda_y2

# tank bars, as wide as the ring and the stripes' metal1 allow, joined on
# metal1 outside the ring on the left
set tank_x1 -0.8
set tank_x2 -0.3
set bar_left 0.665
set bottom_bar_y1 [expr {$m3_y + 0.26}]
set bottom_bar_y2 [expr {$m3_y + 0.725}]
set top_bar_y1 [expr {$m3_y + 3.345}]
set top_bar_y2 [expr {$m3_y + 3.81}]
set bottom_bar_right [expr {$bar_left + ($m3_fingers - 2) * $m3_pitch + 0.29}]
set top_bar_right [expr {$bar_left + ($m3_fingers - 1) * $m3_pitch + 0.29}]
rect metal1 $tank_x1 $bottom_bar_y1 $bottom_bar_right $bottom_bar_y2
rect metal1 $tank_x1 $top_bar_y1 $top_bar_right $top_bar_y2
rect metal1 $tank_x1 $bottom_bar_y1 $tank_x2 $top_bar_y2

# vssa: bottom rail, and links from M4's top ring up to M3's
set left -0.8
set right $vbs_x2
rect metal1 $left -0.585 $right 0.115
foreach {x1 x2} {1.2 2.5 15.0 16.3 28.8 30.1} {
    rect metal1 $x1 [expr {$rows * $m4_height}] $x2 $m3_y
}

# Ports in the schematic's order
set tank_pin_y [expr {$m3_y + 2.05}]
pin tank metal1 $tank_x1 [expr {$tank_pin_y - 0.25}] $tank_x2 [expr {$tank_pin_y + 0.25}] 1
pin out metal2 [expr {$out_right - 0.5}] $out_y1 $out_right $out_y2 2
pin vbs metal2 $vbs_x1 2.8 $vbs_x2 3.8 3
pin vdda metal2 [expr {$vdda_right - 0.5}] $vdda_y1 $vdda_right $vdda_y2 4
pin vssa metal1 $left -0.585 $right 0.115 5

# ---------------------------------------------------------------------------
# Resistance that the capacitance-only extraction leaves out

source [file join [file dirname [info script]] resistance.tcl]

# Rows of lna_buffer

# Each bar takes every other finger's pad and is fed from the riser at its
# left end, so the two bars are in parallel behind the riser.
proc m3_gate {} {
    global m3_fingers m3_finger m3_pitch tank_x1 tank_x2 bar_left tank_pin_y \
        bottom_bar_y1 bottom_bar_y2 top_bar_y1 top_bar_y2 gate_stub gate_pad gate_pad_run
    set finger [gate_finger $m3_finger]
    set pads [expr {$m3_fingers / 2}]
    set span [expr {($pads - 1) * 2 * $m3_pitch}]
    set riser_width [expr {$tank_x2 - $tank_x1}]
    set bar_width [expr {$bottom_bar_y2 - $bottom_bar_y1}]
    set bottom_lead [expr {$bar_left - $tank_x2}]
    set top_lead [expr {$bottom_lead + $m3_pitch}]
    set bottom_riser [expr {$tank_pin_y - ($bottom_bar_y1 + $bottom_bar_y2) / 2.0}]
    set top_riser [expr {($top_bar_y1 + $top_bar_y2) / 2.0 - $tank_pin_y}]
    set bar_fingers [scaled $finger [expr {1.0 / $pads}]]
    set bottom [series [sheet metal1 [expr {$bottom_riser / $riser_width}]] \
        [strap metal1 $bar_width $bottom_lead $span] $bar_fingers]
    set top [series [sheet metal1 [expr {$top_riser / $riser_width}]] \
        [strap metal1 $bar_width $top_lead $span] $bar_fingers]

    set squares [expr {$gate_stub / 0.15 + $gate_pad_run / $gate_pad}]
    return [list [parallel $bottom $top] [join [list \
        "gate: $m3_fingers fingers of $m3_finger um at L 0.15, each fed at one end through one poly contact and one mcon," \
        "[fmt [figure poly]] x [fmt [expr {$m3_finger / 0.15}]] / 3 + [fmt [figure poly]] x [fmt $squares] + [fmt [figure licon_poly]] + [fmt [figure mcon]] = [fmt [total $finger]] a finger," \
        "[fmt [total $bar_fingers]] for the $pads on a bar;" \
        "tank bars: two [fmt $bar_width] um metal1 bars of [fmt $span] um, R/3, the bottom one fed [fmt $bottom_lead] um and the top one [fmt $top_lead] um from the [fmt $riser_width] um riser," \
        "[fmt $bottom_riser] and [fmt $top_riser] um of riser from the tank pin; branches of [fmt [total $bottom]] and [fmt [total $top]] in parallel"]]]
}

# Out takes mcon and metal1 only over the lowest fifth of its stripes, so
# the rest of each stripe reaches them in li.
proc m3_source {} {
    global m3_fingers m3_finger m3_pitch stripe0 diffusion_y out_y1 out_y2 out_right
    set mcon_high [expr {0.145 + 0.2 * ($m3_finger - 0.12)}]
    set stripe [sd_stripe $m3_finger 0.145 $mcon_high \
        [expr {$out_y1 + 0.03 - $diffusion_y}] [expr {$out_y2 - 0.03 - $diffusion_y}]]
    set weights [stripe_weights $m3_fingers 1]
    set last [expr {$stripe0 + ($m3_fingers - 1) * $m3_pitch}]
    set lead [expr {max(0.0, $out_right - 0.25 - $last)}]
    set span [expr {($m3_fingers - 2) * $m3_pitch}]
    set width [expr {$out_y2 - $out_y1}]
    set strap [strap metal2 $width $lead $span]
    return [list [series [stripes $stripe $weights] $strap] [join [list \
        "out strap: [llength $weights] source stripes at [fmt [total $stripe]] each carrying 2 fingers (diffusion contacts, [fmt [expr {$m3_finger - $mcon_high}]] um of li to the mcon, via1)," \
        "[fmt [total [stripes $stripe $weights]]]; a [fmt $width] um metal2 strap of [fmt $span] um fed [fmt $lead] um from the out pin, R/3, [fmt [total $strap]]; in series"]]]
}

# vdda takes mcon and metal1 only over the top fifth of its stripes
proc m3_drain {} {
    global m3_fingers m3_finger m3_pitch stripe0 diffusion_y vdda_y1 vdda_y2 vdda_right
    set mcon_low [expr {$m3_finger - 0.145 - 0.2 * ($m3_finger - 0.12)}]
    set stripe [sd_stripe $m3_finger $mcon_low [expr {$m3_finger - 0.145}] \
        [expr {$vdda_y1 + 0.03 - $diffusion_y}] [expr {$vdda_y2 - 0.03 - $diffusion_y}]]
    set weights [stripe_weights $m3_fingers 0]
    set span [expr {$m3_fingers * $m3_pitch}]
    set lead [expr {max(0.0, $vdda_right - 0.25 - $stripe0 - $span)}]
    set width [expr {$vdda_y2 - $vdda_y1}]
    set strap [strap metal2 $width $lead $span]
    return [list [series [stripes $stripe $weights] $strap] [join [list \
        "vdda strap: [llength $weights] drain stripes at [fmt [total $stripe]] each carrying 1 or 2 fingers (diffusion contacts, [fmt $mcon_low] um of li to the mcon, via1)," \
        "[fmt [total [stripes $stripe $weights]]]; a [fmt $width] um metal2 strap of [fmt $span] um fed at the vdda pin, R/3, [fmt [total $strap]]; in series"]]]
}

set channel [open lna_buffer.res w]
puts $channel "# Generated by layout/lna_buffer.tcl: gate, contact and route resistance that the capacitance-only extraction leaves out"
puts $channel "# label picker net ohms (high R) tc1 low typical note"
puts $channel "# The sink M4 carries DC from vbs, which Cbs holds in lna_bias, so it gets no row."
estimate $channel m3 tank tank m3_gate
estimate $channel m3 tank out m3_source
estimate $channel m3 tank vdda m3_drain
close $channel

writeall force lna_buffer {*}[cellname list children lna_buffer]
gds write lna_buffer
quit -noprompt
