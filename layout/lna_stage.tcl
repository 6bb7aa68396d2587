# lna_stage layout: input pair M1/M2, tank, DC block, cascode gate driver

# Sizes for a re-tune
set finger_width 5
set m1_rows 4
set m1_fingers 30
set m2_fingers 30
set cc_side 28.5
set cc_columns 3
set cc_rows 2
set cex_side 12
set ct_side 8
set ccas_side 22.5
set rq_length 8
set rg_width 13.25
set rg_length 1.65
set pad_size 4.5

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
# fingers. A MIM unit's plate is 1.86 um wider than the cap and 0.4 um taller.
proc ring_width {fingers} {
    return [expr {0.48 * $fingers + 1.14}]
}
proc stripe {index} {
    return [expr {0.57 + 0.48 * $index}]
}
set row_height [expr {$finger_width + 1.57}]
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

# Lower and upper halves of a row: the straps on metal2
set low_strap {0.95 3.15}
set high_strap [list 3.45 [expr {$finger_width + 0.65}]]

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

# Room for Cex and the vg bus between Cc and the stack
set x0 [expr {$cc_right + 7.92}]
set vg_mid [expr {($vg_line_low + $vg_line_high) / 2.0}]
set y0 [expr {$vg_mid - $m1_rows * $row_height / 2.0}]
set m1_top [expr {$y0 + $m1_rows * $row_height}]

set nmos_rf [list sky130_fd_pr__nfet_01v8 w $finger_width l 0.15 nf $m1_fingers]
for {set row 0} {$row < $m1_rows} {incr row} {
    set ties {}
    if {$row == 0} {lappend ties viagb 100}
    if {$row == $m1_rows - 1} {lappend ties viagt 100}
    device M1_$row $x0 [expr {$y0 + $row * $row_height}] {*}$nmos_rf {*}$ties
}

# Rg on the left of the stack, turned a quarter so that its contact heads run
# up beside the rows: vg on the outer head, g1 on the inner one. Its ring
# keeps 0.46 um from M1's. The generator's ring is 5.43 um longer than the
# body and 1.13 um wider, and each head's metal1 is about 2 um deep.
set rg_ring_width [expr {$rg_length + 5.43}]
set rg_ring_height [expr {$rg_width + 1.13}]
set rg_x [expr {$x0 - 0.63 - $rg_ring_width}]
set rg_y [expr {$vg_mid - $rg_ring_height / 2.0}]
device Rg $rg_x $rg_y sky130_fd_pr__res_generic_po w $rg_width l $rg_length
select cell Rg
rotate 90
select clear
set head_low [expr {$rg_y + 0.585}]
set head_high [expr {$rg_y + $rg_ring_height - 0.585}]

# Buses beside the stack: vg, g1 and src on the left, d1 and the vssa spine on the right
set vg_x1 [expr {$rg_x + 0.615}]
set vg_x2 [expr {$rg_x + 2.66}]
set g1_x1 [expr {$rg_x + $rg_ring_width - 1.08}]
set g1_x2 [expr {$rg_x + $rg_ring_width - 0.615}]
set src_x1 [expr {$x0 - 2.6}]
set src_x2 [expr {$x0 - 0.5}]
set d1_x1 [expr {$x0 + $m1_width + 0.46}]
set d1_x2 [expr {$x0 + $m1_width + 2.46}]
set spine_x1 [expr {$x0 + $m1_width + 3.06}]
set spine_x2 [expr {$x0 + $m1_width + 3.86}]

# g1: gate bars on metal1 across the pads, one between each pair of rows,
# joined by a bar down Rg's inner head
set last_pad [expr {$x0 + [stripe $m1_fingers] - 0.015}]
rect metal1 $g1_x1 [expr {$y0 + 0.395}] $last_pad [expr {$y0 + 0.625}]
for {set row 0} {$row < $m1_rows - 1} {incr row} {
    set y [expr {$y0 + $row * $row_height}]
    rect metal1 $g1_x1 [expr {$y + $finger_width + 0.945}] $last_pad [expr {$y + $row_height + 0.625}]
}
set y [expr {$y0 + ($m1_rows - 1) * $row_height}]
rect metal1 $g1_x1 [expr {$y + $finger_width + 0.945}] $last_pad [expr {$y + $finger_width + 1.175}]
rect metal1 $g1_x1 [expr {$y0 + 0.395}] $g1_x2 [expr {$y + $finger_width + 1.175}]

# vg: Rg's outer head from metal1 to metal4, the line from Cc, and down to Cex
stack $vg_x1 $head_low $vg_x2 $head_high 1 4
rect metal4 0.4 $vg_line_low $vg_x2 $vg_line_high

# Straps: src stripes (even) in the lower half, d1 stripes (odd) in the upper
for {set row 0} {$row < $m1_rows} {incr row} {
    set y [expr {$y0 + $row * $row_height}]
    set low1 [expr {$y + [lindex $low_strap 0]}]
    set low2 [expr {$y + [lindex $low_strap 1]}]
    set high1 [expr {$y + [lindex $high_strap 0]}]
    set high2 [expr {$y + [lindex $high_strap 1]}]
    rect metal2 $src_x1 $low1 [expr {$x0 + $m1_width - 0.3}] $low2
    rect metal2 [expr {$x0 + 0.8}] $high1 $d1_x2 $high2
    strap_vias $x0 $m1_fingers 0 [expr {$low1 + 0.1}] [expr {$low2 - 0.1}]
    strap_vias $x0 $m1_fingers 1 [expr {$high1 + 0.1}] [expr {$high2 - 0.1}]
}
rect metal2 $src_x1 [expr {$y0 - 1.85}] $src_x2 [expr {$m1_top + 6.5}]
rect metal2 $d1_x1 [expr {$y0 + [lindex $high_strap 0]}] $d1_x2 [expr {$y0 + ($m1_rows - 1) * $row_height + [lindex $high_strap 1]}]

# Cex under the stack: top plate on the vg bus, bottom plate up to src
set cex_x [expr {$x0 - 6.5}]
set cex_y [expr {$y0 - 2.1 - $cex_side - 0.4}]
mim Cex $cex_x $cex_y $cex_side
set cex_top [expr {$cex_y + $cex_side + 0.4}]
rect metal4 $vg_x1 [expr {$cex_top - 1.0}] $vg_x2 $head_low
rect metal3 $src_x1 [expr {$cex_top - 0.2}] $src_x2 [expr {$y0 - 0.75}]
rect via2 [expr {$src_x1 + 0.12}] [expr {$cex_top + 0.4}] [expr {$src_x2 - 0.12}] [expr {$y0 - 0.87}]

# ---------------------------------------------------------------------------
# M2 beside the d1 bus, its source straps on d1 and its drain straps out to the tank

set x_m2 [expr {$x0 + $m1_width + 4.66}]
set y_m2 [expr {$y0 + ($m1_rows - 1) * $row_height / 2.0}]
device M2 $x_m2 $y_m2 sky130_fd_pr__nfet_01v8 w $finger_width l 0.15 nf $m2_fingers viagb 100 viagt 100

set vcas_x1 [expr {$x_m2 + $m2_width + 0.46}]
set vcas_x2 [expr {$x_m2 + $m2_width + 1.06}]
set m2_pad [expr {$x_m2 + 0.665}]
rect metal1 $m2_pad [expr {$y_m2 + 0.395}] $vcas_x2 [expr {$y_m2 + 0.625}]
rect metal1 $m2_pad [expr {$y_m2 + $finger_width + 0.945}] $vcas_x2 [expr {$y_m2 + $finger_width + 1.175}]

set low1 [expr {$y_m2 + [lindex $low_strap 0]}]
set low2 [expr {$y_m2 + [lindex $low_strap 1]}]
set tank_low [expr {$y_m2 + [lindex $high_strap 0]}]
set tank_high [expr {$y_m2 + [lindex $high_strap 1]}]
rect metal2 $d1_x1 $low1 [expr {$x_m2 + $m2_width - 0.3}] $low2
strap_vias $x_m2 $m2_fingers 0 [expr {$low1 + 0.1}] [expr {$low2 - 0.1}]
strap_vias $x_m2 $m2_fingers 1 [expr {$tank_low + 0.1}] [expr {$tank_high - 0.1}]

# Logic rows below M2: vdda rail at top, vssa rail at logic_y
set top [expr {$y_m2 - 3.6}]
set logic_y [expr {$top - 9.0}]

# vssa spine: ring sides of M1 and M2 onto one metal1 line
rect metal1 $spine_x1 [expr {$logic_y - 0.885}] $spine_x2 [expr {$m1_top + 6.5}]
rect metal1 [expr {$x0 + 1}] [expr {$y0 - 0.115}] $spine_x2 [expr {$y0 + 0.115}]
rect metal1 [expr {$x0 + 1}] [expr {$m1_top - 0.115}] $spine_x2 [expr {$m1_top + 0.115}]
rect metal1 $spine_x1 [expr {$y_m2 - 0.115}] [expr {$x_m2 + 1}] [expr {$y_m2 + 0.115}]
rect metal1 $spine_x1 [expr {$y_m2 + $row_height - 0.115}] [expr {$x_m2 + 1}] [expr {$y_m2 + $row_height + 0.115}]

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

# tank: the straps run onto Rq's lower contact and up to Ct's top plate.
# Their metal3 stops 1.4 um short of Ct, because a MIM needs 1.34 um to any
# metal3 that is not its own plate (capm.11). The vcas stack at Ccas does the same.
rect metal2 [expr {$x_m2 + 0.8}] $tank_low [expr {$x_ct - 1.2}] $tank_high
rect via1 [expr {$x_rq + 0.8}] [expr {$tank_low + 0.3}] [expr {$x_rq + 6.2}] [expr {$tank_high - 0.15}]
stack [expr {$x_ct - 2.6}] $tank_low [expr {$x_ct - 1.2}] $tank_high 2 4
rect metal4 [expr {$x_ct - 2.6}] $tank_low [expr {$x_ct + 0.8}] [expr {$y_ct + 1.0}]

# Rq's ring onto the M2 ring line above the vcas bars
rect metal1 [expr {$x_m2 + 1}] [expr {$y_m2 + $row_height - 0.115}] [expr {$x_rq + 0.115}] [expr {$y_m2 + $row_height + 0.115}]

# vdda: Rq's upper contact to Ct's bottom plate
stack [expr {$x_rq + 0.8}] [expr {$rq_top + 0.1}] [expr {$x_rq + 6.2}] [expr {$rq_top + 1.9}] 1 3
rect metal3 [expr {$x_rq + 0.8}] [expr {$rq_top + 0.1}] $x_ct [expr {$rq_top + 1.9}]

# ---------------------------------------------------------------------------
# Pads on metal5 in one row above the stack

set pad_y [expr {$m1_top + 2.0}]
set pad_top [expr {$pad_y + $pad_size}]
set src_pad [expr {($src_x1 + $src_x2 - $pad_size) / 2.0}]
set vssa_pad [expr {$spine_x1 - 1.6}]
set tank_pad [expr {$x_ct - 0.3}]
set vdda_pad [expr {$tank_pad + $pad_size + 2.0}]

stack $src_pad $pad_y [expr {$src_pad + $pad_size}] $pad_top 2 5
stack $vssa_pad $pad_y [expr {$vssa_pad + $pad_size}] $pad_top 1 5
rect metal4 $tank_pad [expr {$y_ct + 1.0}] [expr {$tank_pad + $pad_size}] $pad_top
stack $tank_pad $pad_y [expr {$tank_pad + $pad_size}] $pad_top 4 5
rect metal3 $vdda_pad [expr {$y_ct + 1.0}] [expr {$vdda_pad + $pad_size}] $pad_top
stack $vdda_pad $pad_y [expr {$vdda_pad + $pad_size}] $pad_top 3 5

# ---------------------------------------------------------------------------
# en receiver and cascode gate driver below the tank, on their own rails

set c1 [expr {$x_m2 + $m2_width + 3.3}]
set c2 [expr {$c1 + 2.04}]

set nmos {sky130_fd_pr__nfet_01v8 l 0.15 nf 1 botc 0 viagb 100}
set pmos {l 0.15 nf 1 topc 0 viagt 100}
device Mi1n [expr {$c1 - 0.79}] $logic_y {*}$nmos w 0.5
device Mcn [expr {$c2 - 0.79}] $logic_y {*}$nmos w 1
device Mi1p [expr {$c1 - 0.79}] [expr {$top - 2.31}] sky130_fd_pr__pfet_01v8 {*}$pmos w 1
device Mcp [expr {$c2 - 0.79}] [expr {$top - 5.31}] sky130_fd_pr__pfet_01v8_hvt {*}$pmos w 4

# Rails: vssa from the spine, vdda from Ct's bottom plate
set rail_end [expr {$x_ct + $ct_side + 1.86}]
rect metal1 $spine_x1 [expr {$logic_y - 0.885}] [expr {$x_ccas - 0.1}] [expr {$logic_y + 0.115}]
rect metal1 [expr {$c1 - 1.5}] [expr {$top - 0.115}] $rail_end [expr {$top + 0.585}]
rect metal3 [expr {$rail_end - 3.0}] [expr {$top - 0.2}] $rail_end $y_ct
stack [expr {$rail_end - 3.0}] [expr {$top - 0.2}] $rail_end [expr {$top + 0.67}] 1 3

foreach column [list $c1 $c2] {
    set x [expr {$column - 0.22}]
    rect metal1 [expr {$x - 0.115}] $logic_y [expr {$x + 0.115}] [expr {$logic_y + 0.5}]
    rect metal1 [expr {$x - 0.115}] [expr {$top - 0.51}] [expr {$x + 0.115}] $top
}

# Gate lines: en and enb
wire metal1 $c1 [expr {$logic_y + 1.25}] $c1 [expr {$top - 1.795}] 0.17
wire metal1 $c2 [expr {$logic_y + 1.75}] $c2 [expr {$top - 4.795}] 0.17

# enb: Mi1n and Mi1p drains to the driver's gate line
set enb_x [expr {$c1 + 0.22}]
set enb_y [expr {$logic_y + 3.0}]
via $enb_x [expr {$logic_y + 0.725}]
via $enb_x [expr {$top - 0.975}]
wire metal2 $enb_x [expr {$logic_y + 0.725}] $enb_x [expr {$top - 0.975}] 0.26
wire metal2 $enb_x $enb_y [expr {$c2 - 0.45}] $enb_y 0.26
via [expr {$c2 - 0.45}] $enb_y
wire metal1 [expr {$c2 - 0.45}] $enb_y $c2 $enb_y

# vcas: driver drains, M2's gate bars and the Ccas top plates
set vcas_x [expr {$c2 + 0.22}]
set vcas_y [expr {$y_m2 - 1.2}]
via $vcas_x [expr {$logic_y + 0.975}]
via $vcas_x [expr {$top - 2.475}]
wire metal2 $vcas_x [expr {$logic_y + 0.975}] $vcas_x $vcas_y 0.26
rect metal1 $vcas_x1 [expr {$vcas_y - 0.5}] $vcas_x2 [expr {$y_m2 + $finger_width + 1.175}]
stack $vcas_x1 [expr {$vcas_y - 0.5}] $vcas_x2 [expr {$vcas_y + 0.5}] 1 2
rect metal2 $vcas_x1 [expr {$vcas_y - 0.5}] [expr {$x_ccas - 1.5}] [expr {$vcas_y + 0.5}]
stack [expr {$x_ccas - 3.0}] [expr {$vcas_y - 0.5}] [expr {$x_ccas - 1.5}] [expr {$vcas_y + 0.5}] 2 4

# en from the gate line down to the lower edge
set en_x [expr {$c1 - 0.5}]
set en_y [expr {$top - 4.5}]
wire metal1 $en_x $en_y $c1 $en_y
via $en_x $en_y
wire metal2 $en_x 1.0 $en_x $en_y 0.26

# ---------------------------------------------------------------------------
# Ccas: two by two units, top plates joined by a vcas line in the gap

set ccas_pitch_x [expr {$ccas_side + 1.86}]
set ccas_pitch_y [expr {$ccas_side + 2.5}]
set unit 0
for {set row 0} {$row < 2} {incr row} {
    for {set column 0} {$column < 2} {incr column} {
        mim Ccas_$unit [expr {$x_ccas + $column * $ccas_pitch_x}] [expr {$row * $ccas_pitch_y}] $ccas_side
        incr unit
    }
}
set ccas_right [expr {$x_ccas + 2 * $ccas_pitch_x}]
rect metal3 $x_ccas [expr {$ccas_side + 0.4}] $ccas_right $ccas_pitch_y
rect metal4 [expr {$x_ccas - 3.0}] [expr {$ccas_side + 0.7}] $ccas_right [expr {$ccas_side + 2.2}]
rect metal4 [expr {$x_ccas - 3.0}] [expr {$ccas_side + 0.7}] [expr {$x_ccas - 1.5}] [expr {$vcas_y + 0.5}]
for {set column 0} {$column < 2} {incr column} {
    set x [expr {$x_ccas + $column * $ccas_pitch_x}]
    rect metal4 [expr {$x + 1}] [expr {$ccas_side - 0.1}] [expr {$x + $ccas_side - 1}] [expr {$ccas_pitch_y + 0.5}]
}

# vssa rail onto the Ccas bottom plates
rect metal3 [expr {$x_ccas - 1.5}] 0 $x_ccas $ccas_side
stack [expr {$x_ccas - 1.3}] [expr {$logic_y - 0.885}] [expr {$x_ccas - 0.1}] [expr {$logic_y + 0.115}] 1 3

# ---------------------------------------------------------------------------
# Ports in the schematic's order

pin rfin metal3 -1.5 [expr {$cc_side + 0.4}] 0 $cc_pitch_y 1
pin vg metal4 $vg_x1 [expr {$vg_mid - 0.5}] $vg_x2 [expr {$vg_mid + 0.5}] 2
pin vcas metal1 $vcas_x1 [expr {$y_m2 + 2.0}] $vcas_x2 [expr {$y_m2 + 3.0}] 3
pin tank metal5 $tank_pad $pad_y [expr {$tank_pad + $pad_size}] $pad_top 4
pin src metal5 $src_pad $pad_y [expr {$src_pad + $pad_size}] $pad_top 5
pin en metal2 [expr {$en_x - 0.13}] 1.0 [expr {$en_x + 0.13}] 1.5 6
pin vdda metal5 $vdda_pad $pad_y [expr {$vdda_pad + $pad_size}] $pad_top 7
pin vssa metal5 $vssa_pad $pad_y [expr {$vssa_pad + $pad_size}] $pad_top 8

writeall force lna_stage {*}[cellname list children lna_stage]
gds write lna_stage
quit -noprompt
