# lna_stage layout: input pair M1/M2, tank, DC block, cascode gate decoupling

# Sizes for a re-tune
set finger_width 2.5
set m1_rows 4
set m1_fingers 30
set m2_finger_width 2.5
set m2_rows 2
set m2_fingers 30
set cc_side 28.5
set cc_columns 3
set cc_rows 2
set cex_side 15.2
set ct_side 8
set ccas_side 22.5
set ccas_units 3
set rq_length 8
set cd_side 3.2
set rd_length 4
set damp_room 9.0
set pad_size 4.5
set src_pad_width 8

cellname create lna_stage
load lna_stage

source [file join [file dirname [info script]] draw.tcl]

# Metal from one level to another over a rectangle, with a via array
# 0.12 um inside the metal at every step, which covers each enclosure rule
set levels {metal1 metal2 metal3 metal4 metal5}
set cuts {via1 via2 via3 via4}
proc stack {x1 y1 x2 y2 from to} {
    global levels cuts
    for {set level $from} {$level <= $to} {incr level} {
        rect [lindex $levels [expr {$level - 1}]] $x1 $y1 $x2 $y2
    }
    for {set level $from} {$level < $to} {incr level} {
        rect [lindex $cuts [expr {$level - 1}]] [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] \
            [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    }
}

# Kit device whose guard ring centre line has its lower left corner at x y
proc device {name x y type args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args guard 1
}

# MIM unit with its bottom plate's lower left corner at x y
proc mim {name x y side} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w $side l $side
}

# Generator geometry: rings of 0.48 um a finger, S/D stripes 0.57 um in
# from the ring with a 0.48 um pitch, gate pads at the ends of alternate
# fingers, 0.395 um above a row's lower ring line and 0.945 um above its
# channel. A MIM unit's plate is 1.86 um wider than the cap and 0.4 um taller.
proc ring_width {fingers} {
    return [expr {0.48 * $fingers + 1.14}]
}
proc stripe {index} {
    return [expr {0.57 + 0.48 * $index}]
}
set row_height [expr {$finger_width + 1.57}]
set m2_row_height [expr {$m2_finger_width + 1.57}]
set m1_width [ring_width $m1_fingers]
set m2_width [ring_width $m2_fingers]

# Via1 rows on every other S/D stripe of a row of fingers, into a strap
proc strap_vias {x fingers first y1 y2} {
    for {set index $first} {$index <= $fingers} {incr index 2} {
        set xs [expr {$x + [stripe $index]}]
        rect metal1 [expr {$xs - 0.13}] [expr {$y1 - 0.03}] [expr {$xs + 0.13}] [expr {$y2 + 0.03}]
        rect via1 [expr {$xs - 0.13}] $y1 [expr {$xs + 0.13}] $y2
    }
}

# Gate pads of a stack of rows: a metal1 bar 0.26 um tall along each row of
# pads with via1 along it, and metal2 over each pair of pad rows that face
# each other across a shared ring line. Every ring line keeps its own
# metal1 for the body ties, so the gate crosses it on metal2. Returns the
# metal2 bars as {y1 y2}, lowest first; they reach x2 on one side.
proc gate_bars {x y rows height width fingers x2} {
    set x1 [expr {$x + 0.62}]
    set last [expr {$x + [stripe $fingers] - 0.015}]
    set pads {}
    for {set row 0} {$row < $rows} {incr row} {
        set base [expr {$y + $row * $height}]
        lappend pads [list [expr {$base + 0.365}] [expr {$base + 0.625}]]
        lappend pads [list [expr {$base + $width + 0.945}] [expr {$base + $width + 1.205}]]
    }
    foreach pad $pads {
        lassign $pad y1 y2
        rect metal1 $x1 $y1 $last $y2
        rect via1 [expr {$x1 + 0.1}] $y1 [expr {$last - 0.1}] $y2
    }
    set bars [list [list [expr {$y - 0.3}] [lindex $pads 0 1]]]
    for {set row 1} {$row < $rows} {incr row} {
        lappend bars [list [lindex $pads [expr {2 * $row - 1}] 0] [lindex $pads [expr {2 * $row}] 1]]
    }
    lappend bars [list [lindex $pads end 0] [expr {[lindex $pads end 1] + 0.45}]]
    foreach bar $bars {
        rect metal2 [expr {min($x1, $x2)}] [lindex $bar 0] [expr {max($last, $x2)}] [lindex $bar 1]
    }
    return $bars
}

# Lower and upper halves of a row of 2.5 um fingers: the straps on metal2
set low_strap {0.9 1.95}
set high_strap {2.15 3.2}

# ---------------------------------------------------------------------------
# DC block Cc: units side by side, two rows, top plates joined by a vg line
# in the gap. The gap is wide enough for the line to pass the bottom-plate
# contact strips at 0.36 um.

set cc_pitch_x [expr {$cc_side + 1.86}]
set cc_pitch_y [expr {$cc_side + 2.5}]
set cc_right [expr {$cc_columns * $cc_pitch_x}]
set vg_line_low [expr {$cc_side + 0.7}]
set vg_line_high [expr {$cc_side + 2.2}]
set unit 0
for {set row 0} {$row < $cc_rows} {incr row} {
    for {set column 0} {$column < $cc_columns} {incr column} {
        mim Cc_$unit [expr {$column * $cc_pitch_x}] [expr {$row * $cc_pitch_y}] $cc_side
        incr unit
    }
}
rect metal3 0 [expr {$cc_side + 0.4}] $cc_right $cc_pitch_y
for {set column 0} {$column < $cc_columns} {incr column} {
    set x [expr {$column * $cc_pitch_x}]
    rect metal4 [expr {$x + 1}] [expr {$cc_side - 0.1}] [expr {$x + $cc_side - 1}] [expr {$cc_pitch_y + 0.5}]
}

# rfin tab on the left edge
rect metal3 -1.5 [expr {$cc_side + 0.4}] 0 $cc_pitch_y

# ---------------------------------------------------------------------------
# M1: rows of fingers sharing their ring sides, the stack centred on the vg line

set x0 [expr {$cc_right + 7.92 + $damp_room}]
set vg_mid [expr {($vg_line_low + $vg_line_high) / 2.0}]
set y0 [expr {$vg_mid - $m1_rows * $row_height / 2.0}]
set m1_top [expr {$y0 + $m1_rows * $row_height}]

for {set row 0} {$row < $m1_rows} {incr row} {
    device M1_$row $x0 [expr {$y0 + $row * $row_height}] sky130_fd_pr__nfet_01v8 \
        w $finger_width l 0.15 nf $m1_fingers viagb 100 viagt 100
}

# The generator contacts each gate at one end only, alternating. A poly bar
# 0.075 um off the diffusion at each end joins every free end to its
# neighbours' pads, so each gate is fed from both ends.
set bar_x1 [expr {$x0 + 0.645}]
set bar_x2 [expr {$x0 + 0.975 + 0.48 * ($m1_fingers - 1)}]
for {set row 0} {$row < $m1_rows} {incr row} {
    set y [expr {$y0 + $row * $row_height}]
    rect poly $bar_x1 [expr {$y + 0.51}] $bar_x2 [expr {$y + 0.71}]
    rect poly $bar_x1 [expr {$y + $finger_width + 0.86}] $bar_x2 [expr {$y + $finger_width + 1.06}]
}

# Buses beside the stack: the gate riser and a vssa line on the left, d1
# and the vssa spine on the right
set riser_x1 [expr {$x0 - 2.6}]
set riser_x2 [expr {$x0 - 0.6}]
set left_tie_x1 [expr {$x0 - 1.6}]
set left_tie_x2 [expr {$x0 - 0.8}]
set d1_x1 [expr {$x0 + $m1_width + 0.46}]
set d1_x2 [expr {$x0 + $m1_width + 2.46}]
set spine_x1 [expr {$x0 + $m1_width + 3.06}]
set spine_x2 [expr {$x0 + $m1_width + 3.86}]

# Gate: metal2 bars across the pads, joined by the riser, which meets the
# vg line from Cc half way up
set m1_bars [gate_bars $x0 $y0 $m1_rows $row_height $finger_width $m1_fingers $riser_x2]
rect metal2 $riser_x1 [expr {$y0 - 0.3}] $riser_x2 [expr {$m1_top + 1.3}]
set vg_stack_low [expr {$vg_line_low - 3.0}]
set vg_stack_high [expr {$vg_line_high + 3.0}]
stack $riser_x1 $vg_stack_low $riser_x2 $vg_stack_high 2 4
rect metal4 0.4 $vg_line_low $riser_x2 $vg_line_high

# Past the array the line carries the whole input current, so it widens to
# 3 um and is strapped on metal5. Over the last unit's plate it stays 1.5 um,
# since wider metal4 there meets the unit's bottom-plate contact.
set last_strip [expr {($cc_columns - 1) * $cc_pitch_x + $cc_side - 1}]
set strap_x1 [expr {$cc_right + 0.5}]
set strap_low [expr {$vg_mid - 1.5}]
set strap_high [expr {$vg_mid + 1.5}]
stack $strap_x1 $strap_low $riser_x2 $strap_high 4 5

# Body ties: every ring line onto the spine on the right and a short line
# on the left
for {set line 0} {$line <= $m1_rows} {incr line} {
    set y [expr {$y0 + $line * $row_height}]
    rect metal1 $left_tie_x1 [expr {$y - 0.115}] $spine_x2 [expr {$y + 0.115}]
}
rect metal1 $left_tie_x1 [expr {$y0 - 0.115}] $left_tie_x2 [expr {$m1_top + 0.115}]

# Straps: src stripes (even) in the lower half, d1 stripes (odd) in the upper
for {set row 0} {$row < $m1_rows} {incr row} {
    set y [expr {$y0 + $row * $row_height}]
    set low1 [expr {$y + [lindex $low_strap 0]}]
    set low2 [expr {$y + [lindex $low_strap 1]}]
    set high1 [expr {$y + [lindex $high_strap 0]}]
    set high2 [expr {$y + [lindex $high_strap 1]}]
    rect metal2 [expr {$x0 + 0.4}] $low1 [expr {$x0 + $m1_width - 0.3}] $low2
    rect via2 [expr {$x0 + 0.55}] [expr {$low1 + 0.12}] [expr {$x0 + $m1_width - 0.45}] [expr {$low2 - 0.12}]
    rect metal2 [expr {$x0 + 0.8}] $high1 $d1_x2 $high2
    strap_vias $x0 $m1_fingers 0 [expr {$low1 + 0.1}] [expr {$low2 - 0.1}]
    strap_vias $x0 $m1_fingers 1 [expr {$high1 + 0.1}] [expr {$high2 - 0.1}]
}
rect metal2 $d1_x1 [expr {$y0 + [lindex $high_strap 0]}] $d1_x2 [expr {$y0 + ($m1_rows - 1) * $row_height + [lindex $high_strap 1]}]
rect metal3 $d1_x1 [expr {$y0 + [lindex $high_strap 0]}] $d1_x2 [expr {$y0 + ($m1_rows - 1) * $row_height + [lindex $high_strap 1]}]
rect via2 [expr {$d1_x1 + 0.12}] [expr {$y0 + [lindex $high_strap 0] + 0.12}] [expr {$d1_x2 - 0.12}] \
    [expr {$y0 + ($m1_rows - 1) * $row_height + [lindex $high_strap 1] - 0.12}]

# Cex under the stack: top plate on the vg riser, bottom plate on the src sheet
set cex_x [expr {$x0 - 6.5}]
set cex_y [expr {$y0 - 2.1 - $cex_side - 0.4}]
mim Cex $cex_x $cex_y $cex_side
set cex_top [expr {$cex_y + $cex_side + 0.4}]
rect metal4 $riser_x1 [expr {$cex_top - 1.0}] $riser_x2 $vg_line_low

# src: one metal3 sheet over the stack, on every src strap through via2,
# from Cex's bottom plate up to the src pad
# The pad row stays clear of the tank's Rq and Ct however many rows M1 has
set pad_y [expr {max($m1_top + 2.0, $vg_mid + 18.25)}]
set pad_top [expr {$pad_y + $pad_size}]
set sheet_x1 [expr {$x0 + 0.3}]
set sheet_x2 [expr {$x0 + $m1_width - 0.3}]
rect metal3 $sheet_x1 [expr {$cex_top - 0.2}] $sheet_x2 $pad_top

# ---------------------------------------------------------------------------
# Damping branch from vg to vssa in the room left of the riser: Cd's top
# plate on the strapped vg line, its bottom plate through Rd to the left tie

set cd_x [expr {$cc_right + 1.5}]
set cd_y [expr {$vg_line_high + 2.5}]
mim Cd $cd_x $cd_y $cd_side
rect metal4 [expr {$cd_x + 1}] $vg_mid [expr {$cd_x + $cd_side - 1}] [expr {$cd_y + 1.0}]

set rd_x [expr {$riser_x1 - 2.0}]
set rd_y [expr {$m1_top - 6.5}]
box [um $rd_x] [um $rd_y] [um $rd_x] [um $rd_y]
magic::gencell sky130::sky130_fd_pr__res_generic_po Rd w 0.33 l $rd_length guard 0

set plate_right [expr {$cd_x + $cd_side + 1.86}]
rect metal3 [expr {$plate_right - 0.2}] [expr {$cd_y + 0.8}] [expr {$plate_right + 1.7}] [expr {$cd_y + 2.3}]
stack [expr {$plate_right + 0.2}] [expr {$cd_y + 0.8}] [expr {$plate_right + 1.7}] [expr {$cd_y + 2.3}] 1 3
rect metal1 [expr {$plate_right + 0.2}] [expr {$rd_y + 1.3}] [expr {$plate_right + 1.7}] [expr {$cd_y + 2.3}]
rect metal1 [expr {$plate_right + 0.2}] [expr {$rd_y + 1.3}] [expr {$rd_x + 0.28}] [expr {$rd_y + 1.8}]
rect metal1 [expr {$rd_x + 0.05}] [expr {$m1_top - 0.2}] $left_tie_x2 [expr {$m1_top + 0.115}]

# ---------------------------------------------------------------------------
# M2 beside the d1 bus, two rows: source straps on d1, drain straps out to
# the tank, gate bars under a vcas sheet

set x_m2 [expr {$x0 + $m1_width + 4.66}]
set y_m2 [expr {$y0 + ($m1_rows * $row_height - $m2_rows * $m2_row_height) / 2.0}]
set m2_top [expr {$y_m2 + $m2_rows * $m2_row_height}]
for {set row 0} {$row < $m2_rows} {incr row} {
    device M2_$row $x_m2 [expr {$y_m2 + $row * $m2_row_height}] sky130_fd_pr__nfet_01v8_lvt \
        w $m2_finger_width l 0.15 nf $m2_fingers viagb 100 viagt 100
}
set m2_last [expr {$x_m2 + [stripe $m2_fingers] - 0.015}]
set m2_bars [gate_bars $x_m2 $y_m2 $m2_rows $m2_row_height $m2_finger_width $m2_fingers $m2_last]
rect metal3 [expr {$x_m2 + 0.62}] [expr {$y_m2 - 0.3}] $m2_last [expr {$m2_top + 0.7}]
foreach bar $m2_bars {
    lassign $bar y1 y2
    rect via2 [expr {$x_m2 + 0.74}] [expr {$y1 + 0.12}] [expr {$m2_last - 0.12}] [expr {$y2 - 0.12}]
}

set tank_x1 [expr {$x_m2 + $m2_width + 0.3}]
for {set row 0} {$row < $m2_rows} {incr row} {
    set y [expr {$y_m2 + $row * $m2_row_height}]
    set low1 [expr {$y + [lindex $low_strap 0]}]
    set low2 [expr {$y + [lindex $low_strap 1]}]
    set high1 [expr {$y + [lindex $high_strap 0]}]
    set high2 [expr {$y + [lindex $high_strap 1]}]
    rect metal2 $d1_x1 $low1 [expr {$x_m2 + $m2_width - 0.3}] $low2
    rect metal2 [expr {$x_m2 + 0.8}] $high1 $tank_x1 $high2
    strap_vias $x_m2 $m2_fingers 0 [expr {$low1 + 0.1}] [expr {$low2 - 0.1}]
    strap_vias $x_m2 $m2_fingers 1 [expr {$high1 + 0.1}] [expr {$high2 - 0.1}]
}

# Logic rows below M2: vdda rail at top, vssa rail at logic_y
set top [expr {$y_m2 - 3.6}]
set logic_y [expr {$top - 9.0}]

# vssa spine: ring lines of M1 and M2 onto one metal1 line
rect metal1 $spine_x1 [expr {$logic_y - 0.885}] $spine_x2 $pad_top
for {set line 0} {$line <= $m2_rows} {incr line} {
    set y [expr {$y_m2 + $line * $m2_row_height}]
    rect metal1 $spine_x1 [expr {$y - 0.115}] [expr {$x_m2 + 1}] [expr {$y + 0.115}]
}

# ---------------------------------------------------------------------------
# Tank: Rq on the drain straps, Ct beside it, both returning to vdda on metal3

set x_rq [expr {$x_m2 + $m2_width + 2.06}]
set y_rq [expr {$y_m2 + 3.0}]
device Rq $x_rq $y_rq sky130_fd_pr__res_high_po_5p73 l $rq_length viagl 100
set rq_top [expr {$y_rq + $rq_length + 2.62}]

set x_ct [expr {$x_rq + 9.0}]
set y_ct [expr {$rq_top + 2.045 - $ct_side - 0.4}]
mim Ct $x_ct $y_ct $ct_side
set x_ccas [expr {$x_ct + $ct_side + 8.5}]

# tank: a metal2 plate from the drain straps onto Rq's lower contact and
# up to Ct's top plate. Its metal3 stops 1.4 um short of Ct, because a MIM
# needs 1.34 um to any metal3 that is not its own plate (capm.11).
set tank_low [expr {$y_m2 + [lindex $high_strap 0]}]
set tank_high [expr {$y_m2 + ($m2_rows - 1) * $m2_row_height + [lindex $high_strap 1]}]
rect metal2 $tank_x1 $tank_low [expr {$x_ct - 1.2}] $tank_high
rect via1 [expr {$x_rq + 0.8}] [expr {$y_rq + 0.75}] [expr {$x_rq + 6.2}] [expr {$y_rq + 2.5}]
stack [expr {$x_ct - 2.6}] $tank_low [expr {$x_ct - 1.2}] $tank_high 2 4
rect metal4 [expr {$x_ct - 2.6}] $tank_low [expr {$x_ct + 0.8}] [expr {$y_ct + 1.0}]

# Rq's ring onto the M2 ring line below the tank plate
rect metal1 [expr {$x_m2 + 1}] [expr {$y_m2 - 0.115}] [expr {$x_rq + 0.115}] [expr {$y_m2 + 0.115}]
rect metal1 [expr {$x_rq - 0.115}] [expr {$y_m2 - 0.115}] [expr {$x_rq + 0.115}] [expr {$y_rq + 0.5}]

# vdda: Rq's upper contact to Ct's bottom plate
stack [expr {$x_rq + 0.8}] [expr {$rq_top + 0.1}] [expr {$x_rq + 6.2}] [expr {$rq_top + 1.9}] 1 3
rect metal3 [expr {$x_rq + 0.8}] [expr {$rq_top + 0.1}] $x_ct [expr {$rq_top + 1.9}]

# ---------------------------------------------------------------------------
# Pads on metal5 in one row above the stack

set src_pad [expr {$x0 + 2.0}]
set vssa_pad [expr {$spine_x1 - 1.6}]
set tank_pad [expr {$x_ct - 0.3}]
set vdda_pad [expr {$tank_pad + $pad_size + 2.0}]

stack $src_pad $pad_y [expr {$src_pad + $src_pad_width}] $pad_top 3 5
stack $vssa_pad $pad_y [expr {$vssa_pad + $pad_size}] $pad_top 1 5
rect metal4 $tank_pad [expr {$y_ct + 1.0}] [expr {$tank_pad + $pad_size}] $pad_top
stack $tank_pad $pad_y [expr {$tank_pad + $pad_size}] $pad_top 4 5
rect metal3 $vdda_pad [expr {$y_ct + 1.0}] [expr {$vdda_pad + $pad_size}] $pad_top
stack $vdda_pad $pad_y [expr {$vdda_pad + $pad_size}] $pad_top 3 5

# ---------------------------------------------------------------------------
# en receiver and vcas pull-down below the tank, on their own rails

set c1 [expr {$x_m2 + $m2_width + 3.3}]
set c2 [expr {$c1 + 2.04}]

set nmos {sky130_fd_pr__nfet_01v8 l 0.15 nf 1 botc 0 viagb 100}
set pmos {l 0.15 nf 1 topc 0 viagt 100}
device Mi1n [expr {$c1 - 0.79}] $logic_y {*}$nmos w 0.5
device Mcn [expr {$c2 - 0.79}] $logic_y {*}$nmos w 1
device Mi1p [expr {$c1 - 0.79}] [expr {$top - 2.31}] sky130_fd_pr__pfet_01v8 {*}$pmos w 1

# Rails: vssa from the spine, vdda from Ct's bottom plate
set rail_end [expr {$x_ct + $ct_side + 1.86}]
rect metal1 $spine_x1 [expr {$logic_y - 0.885}] [expr {$x_ccas - 0.1}] [expr {$logic_y + 0.115}]
rect metal1 [expr {$c1 - 1.5}] [expr {$top - 0.115}] $rail_end [expr {$top + 0.585}]
rect metal3 [expr {$rail_end - 3.0}] [expr {$top - 0.2}] $rail_end $y_ct
stack [expr {$rail_end - 3.0}] [expr {$top - 0.2}] $rail_end [expr {$top + 0.67}] 1 3

foreach column [list $c1 $c2] {
    set x [expr {$column - 0.22}]
    rect metal1 [expr {$x - 0.115}] $logic_y [expr {$x + 0.115}] [expr {$logic_y + 0.5}]
}
set x [expr {$c1 - 0.22}]
rect metal1 [expr {$x - 0.115}] [expr {$top - 0.51}] [expr {$x + 0.115}] $top

# Gate lines: en and enb
set enb_y [expr {$logic_y + 3.0}]
wire metal1 $c1 [expr {$logic_y + 1.25}] $c1 [expr {$top - 1.795}] 0.17
wire metal1 $c2 [expr {$logic_y + 1.75}] $c2 $enb_y 0.17

# enb: Mi1n and Mi1p drains to Mcn's gate line
set enb_x [expr {$c1 + 0.22}]
via $enb_x [expr {$logic_y + 0.725}]
via $enb_x [expr {$top - 0.975}]
wire metal2 $enb_x [expr {$logic_y + 0.725}] $enb_x [expr {$top - 0.975}] 0.26
wire metal2 $enb_x $enb_y [expr {$c2 - 0.45}] $enb_y 0.26
via [expr {$c2 - 0.45}] $enb_y
wire metal1 [expr {$c2 - 0.45}] $enb_y $c2 $enb_y

# en from the gate line down to the lower edge
set en_x [expr {$c1 - 0.5}]
set en_y [expr {$top - 4.5}]
wire metal1 $en_x $en_y $c1 $en_y
via $en_x $en_y
wire metal2 $en_x 1.0 $en_x $en_y 0.26

# ---------------------------------------------------------------------------
# Ccas: units in a row, top plates joined by a vcas line on metal4 above
# them, which runs back under the tank to the vcas sheet over M2

set ccas_pitch_x [expr {$ccas_side + 1.86}]
for {set unit 0} {$unit < $ccas_units} {incr unit} {
    mim Ccas_$unit [expr {$x_ccas + $unit * $ccas_pitch_x}] 0 $ccas_side
}
set ccas_right [expr {$x_ccas + $ccas_units * $ccas_pitch_x}]
set vcas_low [expr {$ccas_side + 0.7}]
set vcas_high [expr {$ccas_side + 2.9}]
for {set unit 0} {$unit < $ccas_units} {incr unit} {
    set x [expr {$x_ccas + $unit * $ccas_pitch_x}]
    rect metal4 [expr {$x + 1}] [expr {$ccas_side - 0.1}] [expr {$x + $ccas_side - 1}] $vcas_high
}
set vcas_x1 [expr {$x_m2 + $m2_width - 4.0}]
set vcas_x2 [expr {$x_m2 + $m2_width - 1.0}]
rect metal4 $vcas_x1 $vcas_low $ccas_right $vcas_high
rect metal4 $vcas_x1 $vcas_low $vcas_x2 [expr {$m2_top + 0.7}]
rect via3 [expr {$vcas_x1 + 0.12}] [expr {$y_m2 - 0.18}] [expr {$vcas_x2 - 0.12}] [expr {$m2_top + 0.58}]

# vcas pull-down: Mcn's drain up to the vcas line
set vcas_x [expr {$c2 + 0.22}]
via $vcas_x [expr {$logic_y + 0.975}]
wire metal2 $vcas_x [expr {$logic_y + 0.975}] $vcas_x $vcas_low 0.26
stack [expr {$vcas_x - 0.6}] $vcas_low [expr {$vcas_x + 0.6}] $vcas_high 2 4

# vssa onto the Ccas bottom plates
rect metal3 [expr {$x_ccas - 1.5}] 0 $x_ccas $ccas_side
stack [expr {$x_ccas - 1.3}] [expr {$logic_y - 0.885}] [expr {$x_ccas - 0.1}] [expr {$logic_y + 0.115}] 1 3

# vssa on metal5: the pad down over the spine, with stacks from the spine
# at M1's ring lines, and along the bottom edge to the Ccas bottom plates
set return_x1 [expr {$spine_x1 - 2.4}]
set return_x2 [expr {$spine_x2 + 2.4}]
rect metal5 $return_x1 1.0 $return_x2 $pad_top
rect metal5 $return_x1 1.0 [expr {$x_ccas - 1.0}] 7.0
stack [expr {$x_ccas - 2.5}] 1.0 [expr {$x_ccas - 1.0}] 7.0 3 5
for {set line 1} {$line < $m1_rows} {incr line} {
    set y [expr {$y0 + $line * $row_height}]
    stack [expr {$spine_x1 - 0.3}] [expr {$y - 0.75}] [expr {$spine_x2 + 0.5}] [expr {$y + 0.75}] 1 5
}

# ---------------------------------------------------------------------------
# Ports in the schematic's order

pin rfin metal3 -1.5 [expr {$cc_side + 0.4}] 0 $cc_pitch_y 1
pin vg metal4 $riser_x1 $vg_line_low $riser_x2 $vg_line_high 2
pin vcas metal4 $vcas_x1 $vcas_low $vcas_x2 $vcas_high 3
pin tank metal5 $tank_pad $pad_y [expr {$tank_pad + $pad_size}] $pad_top 4
pin src metal5 $src_pad $pad_y [expr {$src_pad + $src_pad_width}] $pad_top 5
pin en metal2 [expr {$en_x - 0.13}] 1.0 [expr {$en_x + 0.13}] 1.5 6
pin vdda metal5 $vdda_pad $pad_y [expr {$vdda_pad + $pad_size}] $pad_top 7
pin vssa metal5 $vssa_pad $pad_y [expr {$vssa_pad + $pad_size}] $pad_top 8

# ---------------------------------------------------------------------------
# Resistance that the capacitance-only extraction leaves out

source [file join [file dirname [info script]] resistance.tcl]

# Gate bars of a stack of rows on metal2, each fed from x_feed, in parallel;
# pad rows hold half a row's fingers each
proc gate_grid {bars x y fingers finger x_feed} {
    set x1 [expr {$x + 0.62}]
    set last [expr {$x + [stripe $fingers] - 0.015}]
    set span [expr {$last - $x1}]
    set lead [expr {abs($x1 - $x_feed)}]
    set vias [cut via1 [expr {2 * [cuts via1 [expr {$span - 0.2}] 0.26]}]]
    set branches {}
    foreach bar $bars {
        lassign $bar y1 y2
        set count [expr {($bar eq [lindex $bars 0] || $bar eq [lindex $bars end]) ? $fingers / 2 : $fingers}]
        lappend branches [series [strap metal2 [expr {$y2 - $y1}] $lead $span] \
            [scaled [series $finger $vias] [expr {1.0 / $count}]]]
    }
    return [list [parallel {*}$branches] $finger]
}

# One S/D stripe of a row, contacted over its width, whose via1 row lies
# 0.1 um inside the metal2 strap from low to high; both are um above the
# row's ring line, which runs 0.785 um below the diffusion
proc strapped_stripe {width low high} {
    return [sd_stripe $width 0.06 [expr {$width - 0.06}] [expr {$low + 0.1 - 0.785}] [expr {$high - 0.1 - 0.785}]]
}

proc m1_gate {} {
    global m1_bars x0 y0 m1_fingers m1_rows finger_width riser_x1 riser_x2 vg_mid vg_stack_low vg_stack_high
    set finger [gate_finger_both $finger_width [expr {0.48 / 0.2}]]
    lassign [gate_grid $m1_bars $x0 $y0 $m1_fingers $finger $riser_x2] bars finger
    set taps {}
    foreach bar $m1_bars {lappend taps [expr {([lindex $bar 0] + [lindex $bar 1]) / 2.0}]}
    set riser [sheet metal2 [bus [expr {$riser_x2 - $riser_x1}] $vg_mid $taps]]
    set vias [stack_vias $riser_x1 $vg_stack_low $riser_x2 $vg_stack_high 2 4]
    return [list [series $bars $riser $vias] [join [list \
        "gate: [expr {$m1_rows * $m1_fingers}] fingers of $finger_width um fed at both ends through the poly bars, [fmt [figure poly]] x ([fmt [expr {$finger_width / 0.15}]] / 12 + 2.4 / 4) + stub + [fmt [figure licon_poly]] + [fmt [figure mcon]] = [fmt [total $finger]] a finger;" \
        "[llength $m1_bars] metal2 bars over the pad rows fed from the riser, R/3, and via1 along them, in parallel [fmt [total $bars]];" \
        "the 2 um riser from the vg line [fmt [total $riser]], its vias to metal4 [fmt [total $vias]]"]]]
}

proc m1_source {} {
    global m1_rows m1_fingers finger_width x0 y0 row_height m1_width low_strap sheet_x1 sheet_x2 pad_y pad_size src_pad src_pad_width pad_top
    lassign $low_strap low high
    set stripe [strapped_stripe $finger_width $low $high]
    set weights [stripe_weights $m1_fingers 0]
    set vias [cut via2 [cuts via2 [expr {$m1_width - 1.24}] [expr {$high - $low - 0.24}]]]
    set row [series [stripes $stripe $weights] $vias]
    set taps {}
    for {set index 0} {$index < $m1_rows} {incr index} {
        lappend taps [expr {$y0 + $index * $row_height + ($low + $high) / 2.0}]
    }
    set sheet [sheet metal3 [bus [expr {$sheet_x2 - $sheet_x1}] [expr {$pad_y + $pad_size / 2.0}] $taps]]
    set pad [stack_vias $src_pad $pad_y [expr {$src_pad + $src_pad_width}] $pad_top 3 5]
    return [list [series [scaled $row [expr {1.0 / $m1_rows}]] $sheet $pad] [join [list \
        "source: [llength $weights] stripes a row at [fmt [total $stripe]] each (diffusion contacts, li, mcon, metal1, via1), [fmt [total [stripes $stripe $weights]]] a row," \
        "via2 along the strap to the metal3 sheet [fmt [total $vias]]; $m1_rows rows in parallel; the [fmt [expr {$sheet_x2 - $sheet_x1}]] um sheet to the pad [fmt [total $sheet]], pad vias [fmt [total $pad]]"]]]
}

proc m1_drain {} {
    global m1_rows m1_fingers finger_width x0 y0 row_height high_strap d1_x1 d1_x2 y_m2 m2_row_height m2_rows
    lassign $high_strap low high
    set stripe [strapped_stripe $finger_width $low $high]
    set weights [stripe_weights $m1_fingers 1]
    set lead [expr {$d1_x1 - $x0 - [stripe [expr {$m1_fingers - 1}]]}]
    set span [expr {[stripe [expr {$m1_fingers - 1}]] - [stripe 1]}]
    set row [series [stripes $stripe $weights] [strap metal2 [expr {$high - $low}] $lead $span]]
    set taps {}
    for {set index 0} {$index < $m1_rows} {incr index} {
        lappend taps [expr {$y0 + $index * $row_height + ($low + $high) / 2.0}]
    }
    set feed [expr {$y_m2 + $m2_rows * $m2_row_height / 2.0}]
    set bus [scaled [sheet metal2 [bus [expr {$d1_x2 - $d1_x1}] $feed $taps]] 0.5]
    return [list [series [scaled $row [expr {1.0 / $m1_rows}]] $bus] [join [list \
        "drain: [llength $weights] stripes a row at [fmt [total $stripe]] each carrying 2 fingers, [fmt [total [stripes $stripe $weights]]] a row," \
        "and a [fmt [expr {$high - $low}]] um metal2 strap of [fmt $span] um fed [fmt $lead] um from the d1 bus, R/3; $m1_rows rows in parallel;" \
        "the 2 um d1 bus on metal2 and metal3 from M2's rows [fmt [total $bus]]"]]]
}

proc m1_body {} {
    global m1_width m1_rows x0 y0 row_height spine_x1 spine_x2 pad_y pad_size pad_top return_x1 return_x2
    set side [expr {$m1_width - 0.79}]
    set contacts [series [cut licon [cuts licon $side 0.17] licon_tap] [cut mcon [cuts mcon $side 0.17]]]
    set line [series $contacts [strap metal1 0.23 [expr {$spine_x1 - ($x0 + $m1_width - 0.395)}] $side]]
    set stack [stack_vias [expr {$spine_x1 - 0.3}] 0 [expr {$spine_x2 + 0.5}] 1.5 1 5]
    set end [sheet metal1 [expr {$row_height / ($spine_x2 - $spine_x1)}]]
    set branches {}
    for {set index 0} {$index <= $m1_rows} {incr index} {
        set inner [expr {$index > 0 && $index < $m1_rows}]
        lappend branches [series $line $stack [expr {$inner ? {} : $end}]]
    }
    set centre [expr {$y0 + $m1_rows * $row_height / 2.0}]
    set plane [sheet metal5 [expr {($pad_y + $pad_size / 2.0 - $centre) / ($return_x2 - $return_x1)}]]
    return [list [series [parallel {*}$branches] $plane] [join [list \
        "body ties: [expr {$m1_rows + 1}] ring lines, each [fmt [figure licon_tap]] / [cuts licon $side 0.17] tap contacts and mcon under a 0.23 um metal1 line of [fmt $side] um fed from the spine, R/3, [fmt [total $line]];" \
        "the inner lines through a stack to metal5 [fmt [total $stack]], the outer ones along [fmt $row_height] um of spine first; in parallel; metal5 to the pad [fmt [total $plane]]"]]]
}

proc m2_gate {} {
    global m2_bars x_m2 y_m2 m2_fingers m2_rows m2_finger_width m2_last vcas_x1 vcas_x2 vcas_low vcas_high x_ccas ccas_side ccas_units
    set finger [gate_finger $m2_finger_width]
    set x1 [expr {$x_m2 + 0.62}]
    set span [expr {$m2_last - $x1}]
    set via1 [cut via1 [expr {2 * [cuts via1 [expr {$span - 0.2}] 0.26]}]]
    set branches {}
    foreach bar $m2_bars {
        lassign $bar y1 y2
        set count [expr {($bar eq [lindex $m2_bars 0] || $bar eq [lindex $m2_bars end]) ? $m2_fingers / 2 : $m2_fingers}]
        set via2 [cut via2 [cuts via2 [expr {$span - 0.24}] [expr {$y2 - $y1 - 0.24}]]]
        lappend branches [series [scaled [series $finger $via1] [expr {1.0 / $count}]] $via2]
    }
    set via3 [cut via3 [cuts via3 [expr {$vcas_x2 - $vcas_x1 - 0.24}] [expr {$m2_rows * 4.07 + 0.76}]]]
    set route [sheet metal4 [expr {($y_m2 - $vcas_low) / ($vcas_x2 - $vcas_x1) + ($x_ccas + $ccas_units * ($ccas_side + 1.86) / 2.0 - $vcas_x2) / ($vcas_high - $vcas_low)}]]
    return [list [series [parallel {*}$branches] $via3 $route] [join [list \
        "gate: [expr {$m2_rows * $m2_fingers}] fingers of $m2_finger_width um at [fmt [total $finger]] a finger, through via1 and via2 from each pad row to the vcas sheet, in parallel [fmt [total [parallel {*}$branches]]];" \
        "via3 to metal4 [fmt [total $via3]]; the metal4 route to the middle of the Ccas row [fmt [total $route]]"]]]
}

proc m2_source {} {
    global m2_fingers m2_rows m2_finger_width x_m2 low_strap d1_x2
    lassign $low_strap low high
    set stripe [strapped_stripe $m2_finger_width $low $high]
    set weights [stripe_weights $m2_fingers 0]
    set lead [expr {$x_m2 + [stripe 0] - $d1_x2}]
    set span [expr {[stripe $m2_fingers] - [stripe 0]}]
    set row [series [stripes $stripe $weights] [strap metal2 [expr {$high - $low}] $lead $span]]
    return [list [scaled $row [expr {1.0 / $m2_rows}]] [join [list \
        "source: [llength $weights] stripes a row at [fmt [total $stripe]] each, [fmt [total [stripes $stripe $weights]]] a row," \
        "and a [fmt [expr {$high - $low}]] um metal2 strap of [fmt $span] um fed [fmt $lead] um from the d1 bus, R/3; $m2_rows rows in parallel"]]]
}

proc m2_drain {} {
    global m2_fingers m2_rows m2_finger_width x_m2 m2_width high_strap tank_x1 tank_low tank_high x_ct y_ct tank_pad pad_y pad_size pad_top
    lassign $high_strap low high
    set stripe [strapped_stripe $m2_finger_width $low $high]
    set weights [stripe_weights $m2_fingers 1]
    set lead [expr {$tank_x1 - $x_m2 - [stripe [expr {$m2_fingers - 1}]]}]
    set span [expr {[stripe [expr {$m2_fingers - 1}]] - [stripe 1]}]
    set row [series [stripes $stripe $weights] [strap metal2 [expr {$high - $low}] $lead $span]]
    set plate [sheet metal2 [expr {($x_ct - 1.9 - $tank_x1) / ($tank_high - $tank_low)}]]
    set vias [stack_vias [expr {$x_ct - 2.6}] $tank_low [expr {$x_ct - 1.2}] $tank_high 2 4]
    set rise [expr {$y_ct + 1.0 - ($tank_low + $tank_high) / 2.0}]
    set climb [expr {$pad_y + $pad_size / 2.0 - $y_ct - 1.0}]
    set metal4 [sheet metal4 [expr {$rise / 3.4 + $climb / $pad_size}]]
    set pad [stack_vias $tank_pad $pad_y [expr {$tank_pad + $pad_size}] $pad_top 4 5]
    return [list [series [scaled $row [expr {1.0 / $m2_rows}]] $plate $vias $metal4 $pad] [join [list \
        "drain: [llength $weights] stripes a row at [fmt [total $stripe]] each carrying 2 fingers, and a metal2 strap fed from the tank plate, R/3; $m2_rows rows in parallel [fmt [total [scaled $row [expr {1.0 / $m2_rows}]]]];" \
        "the metal2 plate to the stack at Ct [fmt [total $plate]], its vias [fmt [total $vias]], metal4 to the pad [fmt [total $metal4]], via4 [fmt [total $pad]]"]]]
}

proc ccas_return {} {
    global x_ccas ccas_side return_x1 return_x2 pad_y pad_size
    set strip [sheet metal3 [expr {$ccas_side / 3.0 / 1.5}]]
    set stack [stack_vias [expr {$x_ccas - 2.5}] 1.0 [expr {$x_ccas - 1.0}] 7.0 3 5]
    set bottom [sheet metal5 [expr {($x_ccas - 1.0 - $return_x2) / 6.0}]]
    set up [sheet metal5 [expr {($pad_y + $pad_size / 2.0 - 4.0) / ($return_x2 - $return_x1)}]]
    return [list [series $strip $stack $bottom $up] [join [list \
        "Ccas bottom plates to the vssa pad, the return of M2's gate current: the 1.5 um metal3 strip [fmt [total $strip]], vias to metal5 [fmt [total $stack]]," \
        "metal5 along the lower edge [fmt [total $bottom]] and up to the pad [fmt [total $up]]"]]]
}

# The vg line from Cc's top plates to the riser. Each column's metal4 strip
# joins its two units' top plates, whose metal4 spreads the current, so the
# line's resistance is in the 1.5 um gaps between the strips, each carrying
# the columns to its left, then the line past the last strip and the strap
# on metal4 and metal5
proc vg_line {} {
    global cc_columns cc_pitch_x cc_side last_strip strap_x1 riser_x1 riser_x2 vg_line_low vg_line_high
    set width [expr {$vg_line_high - $vg_line_low}]
    set gap [expr {$cc_pitch_x - ($cc_side - 2)}]
    set squares 0.0
    for {set column 1} {$column < $cc_columns} {incr column} {
        set squares [expr {$squares + $gap / $width * ($column / double($cc_columns)) ** 2}]
    }
    set gaps [sheet metal4 $squares]
    set end [sheet metal4 [expr {($strap_x1 - $last_strip) / $width}]]
    set length [expr {($riser_x1 + $riser_x2) / 2.0 - $strap_x1}]
    set strap [parallel [sheet metal4 [expr {$length / 3.0}]] [sheet metal5 [expr {$length / 3.0}]]]
    return [list [series $gaps $end $strap] [join [list \
        "vg line: [expr {$cc_columns * 2}] Cc units in $cc_columns columns, whose top plates spread the current; the [fmt $gap] um gaps between the column strips, [fmt $width] um of metal4 weighted by current, [fmt [total $gaps]];" \
        "the same line past the last strip [fmt [total $end]]; the [fmt $length] um strap, metal4 under metal5, to the riser [fmt [total $strap]]"]]]
}

set channel [open lna_stage.res w]
puts $channel "# Generated by layout/lna_stage.tcl: gate, contact and route resistance that the capacitance-only extraction leaves out"
puts $channel "# label picker net ohms (high R) tc1 low typical note"
estimate $channel m1 vg vg m1_gate
estimate $channel m1 vg src m1_source
estimate $channel m1 vg d1 m1_drain
estimate $channel m1 vg vssa m1_body
estimate $channel m2 vcas vcas m2_gate
estimate $channel m2 vcas d1 m2_source
estimate $channel m2 vcas tank m2_drain
estimate $channel ccas sky130_fd_pr__cap_mim_m3_1 vssa ccas_return
estimate $channel cc sky130_fd_pr__cap_mim_m3_1:$cc_side vg vg_line
close $channel

writeall force lna_stage {*}[cellname list children lna_stage]
gds write lna_stage
quit -noprompt
