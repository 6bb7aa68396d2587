# lna_bias layout: reference switch, replica stack, follower, gate-line RC and buffer bias

cellname create lna_bias
load lna_bias

source [file join [file dirname [info script]] draw.tcl]

# Sizes
set unit_w 2.5
set unit_l 0.15
set unit_pitch 2.21
set rd_w 2
set rd_l 20
set m7_w 6
set m8_w 6.15
set mirror_l 3
set mirror_pitch 3.9
set m4_w 1.3
set m4_l 1
set ladder_stages 5
set ladder_fingers 6
set replica_cascode_w 2.5
set buffer_cascode_w 1.25
set follower_w 10
set follower_l 0.35
set follower_nf 8
set switch_w 6
set switch_nf 4
set rf_segment_l 20
set cbs_size 30

proc via2 {x y} {
    rect metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.17}] [expr {$y - 0.17}] [expr {$x + 0.17}] [expr {$y + 0.17}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Kit device whose guard ring (or, without one, whose outline) has its lower
# left corner at x y
proc device {name x y type args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args
}

# Tap ring through the contact centres x1 y1 x2 y2. The contacts stop 0.25 um
# short of the corners, where the tap could not enclose them.
proc ring {tap contact x1 y1 x2 y2} {
    foreach layer [list $tap locali] {
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y2 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 - 0.085}] [expr {$x1 + 0.085}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x2 - 0.085}] [expr {$y1 - 0.085}] [expr {$x2 + 0.085}] [expr {$y2 + 0.085}]
    }
    foreach y [list $y1 $y2] {
        rect $contact [expr {$x1 + 0.25}] [expr {$y - 0.085}] [expr {$x2 - 0.25}] [expr {$y + 0.085}]
    }
    foreach x [list $x1 $x2] {
        rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.25}] [expr {$x + 0.085}] [expr {$y2 - 0.25}]
    }
}

# First metal strapped onto a horizontal stretch of ring
proc strap {x1 x2 y} {
    rect mcon $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect metal1 [expr {$x1 - 0.06}] [expr {$y - 0.115}] [expr {$x2 + 0.06}] [expr {$y + 0.115}]
}

# Floorplan: the vssa ring line at y = 0 and the vdda ring line at y = $top.
# From the left: Cbs, the Rf, Rbs and Rcas segments, a row of small NMOS under
# a row of PMOS with the routing channel between them, the Rd block under the
# replica row under Mf, all three centred on x = $mid, and last the buffer
# mirror's column, M7 and M8 over the M4r ladder. The height is that of the
# Rd, replica and Mf stack with 0.46 um between its rings.
# Everything above the Rd block rises with its length
set rise [expr {$rd_l - 14}]
set top [expr {35.595 + $rise}]
set res_x 32.07
set row_x 36.5
set rd_x 55.47
set mid [expr {$rd_x + 5.985}]
set width 85.6

# Channel tracks on metal2
set bsd_y 5.0
set vbs_y 6.0
set en_y 7.0
set enb_y 8.0
set vg_y 9.0
set vcas_y [expr {20.59 + $rise}]
set p_y [expr {21.54 + $rise}]
set d1r_y [expr {22.14 + $rise}]
set vb_y [expr {23.42 + $rise}]
set x_y [expr {24.845 + $rise}]

# Rails
rect metal1 0 -0.585 $width 0.115
rect metal1 $row_x [expr {$top - 0.115}] $width [expr {$top + 0.585}]

# Cbs, bottom plate on the vssa rail through two via stacks clear of the cap
device Cbs 0 -0.6 sky130_fd_pr__cap_mim_m3_1 w $cbs_size l $cbs_size
foreach x {30.75 31.35} {
    via $x -0.25
    via2 $x -0.25
}

# Top plate: metal4 lead up to a metal3 island 1.34 um clear of the cap, then
# down to metal2
rect metal4 28.9 29.0 30.0 31.8
rect metal3 28.3 31.0 29.8 31.65
rect via3 29.29 31.165 29.61 31.485
via2 28.6 31.325

# Rf as two segments in series, Rbs as the third and Rcas as the fourth, each L 20
device Rseg $res_x 0 sky130_fd_pr__res_high_po_0p35 l $rf_segment_l nx 4 guard 1 viagb 100
set g0 [expr {$res_x + 0.74}]
set g1 [expr {$g0 + 0.83}]
set g2 [expr {$g1 + 0.83}]
set g3 [expr {$g2 + 0.83}]
rect metal1 [expr {$g0 - 0.125}] 0.595 [expr {$g1 + 0.125}] 2.7

# Segment ends down to their tracks, over the resistor bodies
wire metal1 $g0 23.0 $g0 $vb_y 0.25
wire metal1 $g1 23.0 $g1 $vg_y 0.25
wire metal1 $g2 23.0 $g2 $vbs_y 0.25
wire metal1 $g2 2.0 $g2 $bsd_y 0.25
wire metal1 $g3 23.0 $g3 $x_y 0.25
wire metal1 $g3 2.0 $g3 20.59 0.25
via $g0 $vb_y
via $g1 $vg_y
via $g2 $vbs_y
via $g2 $bsd_y
via $g3 $x_y
# vcas leaves its segment's lower end below the upper head, then climbs on
# metal2 to its track
via $g3 20.59
wire metal2 $g3 20.59 $g3 $vcas_y 0.32

# vbs up to the top plate, on metal3 over the tracks
via $g2 24.2
via2 $g2 24.2
wire metal3 $g2 24.2 $g2 31.325 0.34
via2 $g2 31.325
wire metal2 28.6 31.325 $g2 31.325 0.32

# NMOS row: gate contact on top, source stripe (left) onto the vssa rail
set nmos {nf 1 guard 1 botc 0 viagb 100}
set x $row_x
foreach {name w l} [list Mi1n 0.5 0.15 Mpx 0.5 0.15 Mpb 1 0.15 Mpg 1 0.15 Mps 1 0.15 \
        Mfl 0.42 0.15 M2r $replica_cascode_w 0.15] {
    set type [expr {$name eq "M2r" ? "sky130_fd_pr__nfet_01v8_lvt" : "sky130_fd_pr__nfet_01v8"}]
    device $name $x 0 $type {*}$nmos w $w l $l
    set half [expr {$l / 2.0 + 0.715}]
    set c($name) [expr {$x + $half}]
    set s($name) [expr {$l / 2.0 + 0.145}]
    set gate($name) [expr {$w + 0.75}]
    set mid_diff($name) [expr {0.475 + $w / 2.0}]
    if {$name ne "M2r"} {
        set left [expr {$c($name) - $s($name)}]
        rect metal1 [expr {$left - 0.115}] 0 [expr {$left + 0.115}] 0.5
    }
    set x [expr {$x + 2 * $half + 0.46}]
}

# Drain stripe (right) up a column 0.65 um right of the gate
proc drain_up {name y2} {
    global c s mid_diff
    set x [expr {$c($name) + $s($name)}]
    set column [expr {$c($name) + 0.65}]
    via $x $mid_diff($name)
    wire metal2 $x $mid_diff($name) $column $mid_diff($name) 0.32
    via $column $mid_diff($name)
    wire metal1 $column $mid_diff($name) $column $y2
    via $column $y2
}

proc gate_up {name y2} {
    global c gate
    wire metal1 $c($name) $gate($name) $c($name) $y2 0.17
    via $c($name) $y2
}

gate_up Mi1n $en_y
drain_up Mi1n $enb_y
foreach {name drain_y} [list Mpx $x_y Mpb $vb_y Mpg $vg_y Mps $vbs_y] {
    gate_up $name $enb_y
    drain_up $name $drain_y
}

# Diode Mfl: drain stripe joined to the gate contact
foreach {name y2} [list Mfl $vb_y] {
    set right [expr {$c($name) + $s($name)}]
    set pad [expr {$gate($name) - 0.115}]
    rect metal1 [expr {$right - 0.115}] [expr {$pad - 0.26}] [expr {$right + 0.115}] [expr {$pad + 0.23}]
    rect metal1 [expr {$c($name) - $s($name) + 0.23}] $pad [expr {$right + 0.115}] [expr {$pad + 0.23}]
    gate_up $name $y2
}

# M2r: x on the left stripe, joined to the gate contact, and d1r on the right
set left [expr {$c(M2r) - $s(M2r)}]
set pad [expr {$gate(M2r) - 0.115}]
rect metal1 [expr {$left - 0.115}] [expr {$pad - 0.26}] [expr {$left + 0.115}] [expr {$pad + 0.23}]
rect metal1 [expr {$left - 0.115}] $pad [expr {$c(M2r) + $s(M2r) - 0.23}] [expr {$pad + 0.23}]
set column [expr {$c(M2r) - 0.65}]
via [expr {$c(M2r) - 0.22}] 1.2
wire metal2 [expr {$c(M2r) - 0.22}] 1.2 $column 1.2 0.32
via $column 1.2
wire metal1 $column 1.2 $column $x_y
via $column $x_y
set column [expr {$c(M2r) + 0.65}]
via [expr {$c(M2r) + 0.22}] 2.2
wire metal2 [expr {$c(M2r) + 0.22}] 2.2 $column 2.2 0.32
via $column 2.2
wire metal1 $column 2.2 $column $d1r_y
via $column $d1r_y

# PMOS row: gate contact below, source stripe (left) onto the vdda rail.
# Its pins come down to the channel on metal3, so they cross the NMOS
# columns freely.
set pmos {sky130_fd_pr__pfet_01v8 nf 1 guard 1 topc 0 viagt 100}
set pmos_x(Mi1p) 37.4
set pmos_x(Mpp) 39.44
foreach {name w gate_y drain_y} [list Mi1p 1 $en_y $enb_y Mpp 0.5 $en_y $p_y] {
    set y [expr {$top - $w - 1.31}]
    device $name $pmos_x($name) $y {*}$pmos w $w l 0.15
    set centre [expr {$pmos_x($name) + 0.79}]
    set pmos_centre($name) $centre
    set stripe_top [expr {$y + 0.835 + $w}]
    rect metal1 [expr {$centre - 0.335}] [expr {$stripe_top - 0.1}] [expr {$centre - 0.105}] $top
    set pad_y [expr {$y + 0.515}]
    via $centre $pad_y
    via2 $centre $pad_y
    wire metal3 $centre $pad_y $centre $gate_y 0.34
    via2 $centre $gate_y
    set drain_y0 [expr {$y + 0.835 + $w / 2.0}]
    set column [expr {$centre + 0.75}]
    set drain_column($name) $column
    via [expr {$centre + 0.22}] $drain_y0
    wire metal2 [expr {$centre + 0.22}] $drain_y0 $column $drain_y0 0.32
    via2 $column $drain_y0
    wire metal3 $column $drain_y0 $column $drain_y 0.34
    via2 $column $drain_y
}

# Msw: gates contacted on both sides in turn, the two gate bars tied by metal3.
# Stripes 0, 2 and 4 carry iref, 1 and 3 carry x.
set sx 41.48
set sy [expr {$top - 7.66}]
device Msw $sx $sy sky130_fd_pr__pfet_01v8_hvt w $switch_w l 0.15 nf $switch_nf guard 1 viagt 100
rect metal1 [expr {$sx + 0.665}] [expr {$sy + 0.395}] [expr {$sx + 1.915}] [expr {$sy + 0.625}]
rect metal1 [expr {$sx + 1.145}] [expr {$sy + 7.035}] [expr {$sx + 2.395}] [expr {$sy + 7.265}]
set enb_x [expr {$sx + 1.53}]
foreach y [list [expr {$sy + 0.51}] [expr {$sy + 7.15}]] {
    via $enb_x $y
    via2 $enb_x $y
}
wire metal3 $enb_x [expr {$sy + 7.15}] $enb_x $enb_y 0.34
via2 $enb_x $enb_y
set iref_y [expr {$sy + 5.8}]
set x_bar_y [expr {$sy + 1.8}]
foreach k {0 2 4} {
    via [expr {$sx + 0.57 + 0.48 * $k}] $iref_y
}
foreach k {1 3} {
    via [expr {$sx + 0.57 + 0.48 * $k}] $x_bar_y
}
wire metal2 [expr {$sx + 0.57}] $iref_y [expr {$sx + 2.49}] $iref_y 0.32
set x_drop [expr {$sx + 2.33}]
wire metal2 [expr {$sx + 1.05}] $x_bar_y $x_drop $x_bar_y 0.32
via2 $x_drop $x_bar_y
wire metal3 $x_drop $x_bar_y $x_drop $x_y 0.34
via2 $x_drop $x_y

# M7 and M8: two rows of four fingers, M7 M8 M8 M7 over M8 M7 M7 M8, in one
# n-tap ring. Each device has two fingers at a row end, so no dummies are
# needed. Every source is on the left, and the two gate rows meet on the p
# bar. M8's fingers are taller than M7's by the ladder's trim, so the upper
# row is aligned on its gate contacts and the lower row on its tops.
set m7_x0 71.215
set edge [expr {$mirror_l / 2.0 + 0.145}]
set upper_y [expr {$top - $m8_w - 0.975}]
set pmos_unit {sky130_fd_pr__pfet_01v8_lvt nf 1 guard 0}
set upper_row {M7a M8a M8b M7b}
set lower_row {M8c M7c M7d M8d}
for {set k 0} {$k < 4} {incr k} {
    set fx($k) [expr {$m7_x0 + $k * $mirror_pitch}]
    set x [expr {$fx($k) - $mirror_l / 2.0 - 0.47}]
    foreach row {upper lower} {
        set name [lindex [set ${row}_row] $k]
        set w [expr {[string match M7* $name] ? $m7_w : $m8_w}]
        set finger_w($name) $w
        if {$row eq "upper"} {
            device $name $x $upper_y {*}$pmos_unit topc 0 w $w l $mirror_l
        } else {
            device $name $x [expr {$upper_y - 1.0 - $w}] {*}$pmos_unit topc 1 botc 0 w $w l $mirror_l
        }
    }
}
set ring_x1 [expr {$fx(0) - $edge - 0.57}]
set ring_x2 [expr {$fx(3) + $edge + 0.57}]
set mirror_y1 [expr {$upper_y - 1.115 - $m8_w}]
ring nsubdiff nsubdiffcont $ring_x1 $mirror_y1 $ring_x2 $top
strap [expr {$fx(0) - 1.3}] [expr {$fx(3) + 1.3}] $top
rect nwell [expr {$ring_x1 - 0.265}] [expr {$mirror_y1 - 0.265}] [expr {$ring_x2 + 0.265}] [expr {$top + 0.265}]

# Sources: the upper row straight onto the rail, the lower row up to the
# upper sources on metal2
for {set k 0} {$k < 4} {incr k} {
    set x [expr {$fx($k) - $edge}]
    set w $finger_w([lindex $upper_row $k])
    rect metal1 [expr {$x - 0.115}] [expr {$upper_y + $w + 0.4}] [expr {$x + 0.115}] $top
    via $x [expr {$upper_y - 0.95}]
    via $x [expr {$upper_y + 0.76}]
    wire metal2 $x [expr {$upper_y - 0.95}] $x [expr {$upper_y + 0.76}] 0.26
}

# Gate bar p between the rows, with the M7 drains joined to it
set bar_x1 [expr {$fx(0) - $mirror_l / 2.0 + 0.02}]
rect metal1 $bar_x1 [expr {$upper_y - 0.485}] [expr {$fx(3) + $edge + 0.115}] [expr {$upper_y + 0.295}]
foreach k {0 3} {
    set x [expr {$fx($k) + $edge}]
    rect metal1 [expr {$x - 0.115}] $upper_y [expr {$x + 0.115}] [expr {$upper_y + 0.6}]
}
foreach k {1 2} {
    set x [expr {$fx($k) + $edge}]
    rect metal1 [expr {$x - 0.115}] [expr {$upper_y - 0.8}] [expr {$x + 0.115}] $upper_y
}

# p comes over Mf on metal3 from the channel's p track
set p_bar_y [expr {$upper_y - 0.095}]
set p_in_x [expr {$bar_x1 + 0.5}]
set p_drop_x 53.0
via $p_in_x $p_bar_y
via2 $p_in_x $p_bar_y
via2 $p_drop_x $p_y
wire metal3 $p_drop_x $p_y $p_drop_x $p_bar_y 0.34
wire metal3 $p_drop_x $p_bar_y $p_in_x $p_bar_y 0.34

# M8 drains: a bsd bar on metal2 in each row, the two joined over M8a's drain
set bsd_upper_y [expr {$upper_y + 0.5 + $m7_w / 2.0}]
set bsd_lower_y [expr {$upper_y - 0.7 - $m7_w / 2.0}]
foreach k {1 2} {
    via [expr {$fx($k) + $edge}] $bsd_upper_y
}
foreach k {0 3} {
    via [expr {$fx($k) + $edge}] $bsd_lower_y
}
wire metal2 [expr {$fx(1) + $edge}] $bsd_upper_y [expr {$fx(2) + $edge}] $bsd_upper_y 0.32
wire metal2 [expr {$fx(0) + $edge}] $bsd_lower_y [expr {$fx(3) + $edge}] $bsd_lower_y 0.32
wire metal2 [expr {$fx(1) + $edge}] $bsd_lower_y [expr {$fx(1) + $edge}] $bsd_upper_y 0.32

# M4r: five stages of six M4 fingers in series, one generator row each, the
# rows sharing their tap lines. Within a row the stage's lower node takes one
# set of stripes and its upper node the other, and the next row swaps them, so
# each node runs straight up on metal2 from one row to the next. Every gate
# bar and the top stage's drains go left to a metal2 riser, which bsd reaches
# from the M8 bar above and from the channel's track.
set bsd_x [expr {$fx(0) + $edge}]
set ladder_x [expr {$bsd_x + 0.7}]
set ladder_pitch [expr {$m4_l + 0.29}]
set ladder_height 2.56
set ladder_top [expr {($ladder_stages - 1) * $ladder_height}]
for {set row 0} {$row < $ladder_stages} {incr row} {
    set y [expr {$row * $ladder_height}]
    device M4r_$row $ladder_x $y sky130_fd_pr__nfet_01v8 w $m4_w l $m4_l nf $ladder_fingers \
        guard 1 botc 0 viagb 100 viagt 100
    rect metal1 [expr {$bsd_x - 0.13}] [expr {$y + 1.935}] [expr {$ladder_x + 0.735 + $ladder_pitch * ($ladder_fingers - 1) + 0.96}] [expr {$y + 2.165}]
    via $bsd_x [expr {$y + 2.05}]
    set lower_x {}
    set upper_x {}
    for {set stripe 0} {$stripe <= $ladder_fingers} {incr stripe} {
        set x [expr {$ladder_x + 0.57 + $stripe * $ladder_pitch}]
        if {($stripe + $row) % 2 == 0} {
            lappend lower_x $x
            if {$row == 0} {
                rect locali [expr {$x - 0.085}] $y [expr {$x + 0.085}] [expr {$y + 0.5}]
            } else {
                via $x [expr {$y + 0.75}]
            }
        } else {
            lappend upper_x $x
            via $x [expr {$y + 1.5}]
            if {$row < $ladder_stages - 1} {
                wire metal2 $x [expr {$y + 1.5}] $x [expr {$y + $ladder_height + 0.75}] 0.26
            }
        }
    }

    # Each node's stripes joined across the row, the lower node low and the
    # upper one high
    if {$row > 0} {
        wire metal2 [lindex $lower_x 0] [expr {$y + 0.75}] [lindex $lower_x end] [expr {$y + 0.75}] 0.26
    }
    if {$row < $ladder_stages - 1} {
        wire metal2 [lindex $upper_x 0] [expr {$y + 1.5}] [lindex $upper_x end] [expr {$y + 1.5}] 0.26
    }
}
wire metal2 $bsd_x [expr {$ladder_top + 1.5}] [expr {$ladder_x + 0.57 + ($ladder_fingers - 1) * $ladder_pitch}] [expr {$ladder_top + 1.5}] 0.32
wire metal2 $bsd_x 2.05 $bsd_x [expr {$ladder_top + 2.05}] 0.32
via2 $bsd_x $bsd_lower_y
via2 $bsd_x [expr {$ladder_top + 2.05}]
wire metal3 $bsd_x $bsd_lower_y $bsd_x [expr {$ladder_top + 2.05}] 0.34

# Rd block: dummy, Rd1ra, Rd9, Rd1rb, dummy, every bottom end on the rail
device Rd $rd_x 0 sky130_fd_pr__res_generic_po w $rd_w l $rd_l nx 5 guard 1 viagb 100
for {set i 0} {$i < 5} {incr i} {
    set r($i) [expr {$mid + ($i - 2) * $unit_pitch}]
    rect metal1 [expr {$r($i) - 0.3}] 0 [expr {$r($i) + 0.3}] 0.7
}

# Top edge of the units' upper heads
set head_y [expr {18.845 + $rise}]

# Each dummy is shorted end to end over its body, so netgen drops both
rect metal1 [expr {$r(0) - 0.95}] 2.6 [expr {$r(0) - 0.65}] [expr {16.8 + $rise}]
rect metal1 [expr {$r(4) + 0.65}] 2.6 [expr {$r(4) + 0.95}] [expr {16.8 + $rise}]

# Replica row: dummy, M1ra, M9, M1rb, dummy over the Rd block, each one M1
# finger with its gate contacted on top
set row_y [expr {20.46 + $rise}]
set diff_y1 [expr {$row_y + 0.13}]
set diff_y2 [expr {$diff_y1 + $unit_w}]
set nmos_unit {sky130_fd_pr__nfet_01v8 guard 0 botc 0}
foreach {name i} {Mdummy1 0 M1ra 1 M9 2 M1rb 3 Mdummy2 4} {
    set f($i) $r($i)
    device $name [expr {$f($i) - 0.365}] $row_y {*}$nmos_unit nf 1 w $unit_w l $unit_l
}
set ring_y1 [expr {$diff_y1 - 0.7}]
set ring_y2 [expr {$diff_y2 + 0.785}]
set m9c_x [expr {$f(0) - 1.1}]
ring psubdiff psubdiffcont [expr {$m9c_x - 0.79}] $ring_y1 [expr {$f(4) + 0.79}] $ring_y2
set pad_y1 [expr {$diff_y2 + 0.16}]
set pad_y2 [expr {$diff_y2 + 0.39}]

# Dummies: gate and both stripes tied down to the ring, so netgen drops them
foreach i {0 4} {
    rect metal1 [expr {$f($i) - 0.335}] [expr {$diff_y2 - 0.065}] [expr {$f($i) + 0.335}] $pad_y2
    foreach side {-0.22 0.22} {
        set x [expr {$f($i) + $side}]
        rect metal1 [expr {$x - 0.115}] [expr {$ring_y1 - 0.09}] [expr {$x + 0.115}] [expr {$diff_y1 + 0.035}]
    }
    strap [expr {$f($i) - 0.45}] [expr {$f($i) + 0.45}] $ring_y1
}

# Gate bar vb over the gate contacts, onto the vb track, which runs up to the
# follower's sources
rect metal1 [expr {$f(1) - 0.37}] $pad_y1 [expr {$f(3) + 0.385}] $pad_y2
foreach i {1 2 3} {
    via [expr {$f($i) - 0.24}] $vb_y
}
wire metal2 $g0 $vb_y $mid $vb_y 0.32

# Sources: the left stripe down to the device's own Rd unit
foreach i {1 2 3} {
    set x [expr {$f($i) - 0.22}]
    rect metal1 [expr {$x - 0.115}] [expr {$head_y - 0.2}] [expr {$x + 0.115}] [expr {$diff_y1 + 0.035}]
}

# Drains, the right stripe: d1r from M1ra and M1rb, d9 from M9 on the p track
via [expr {$f(1) + 0.22}] $d1r_y
via [expr {$f(3) + 0.22}] $d1r_y
wire metal2 [expr {$c(M2r) + 0.65}] $d1r_y [expr {$f(3) + 0.22}] $d1r_y 0.32
via [expr {$f(2) + 0.22}] $p_y

# M9c sits in the same ring, left of the dummy, and splits the p track, with p
# on its left stripe and d9 on its right. Its gate contact is below, on the
# vcas track from Rcas.
device M9c [expr {$m9c_x - 0.365}] [expr {$p_y - 1.065}] sky130_fd_pr__nfet_01v8_lvt nf 1 guard 0 topc 0 w $buffer_cascode_w l 0.15
via [expr {$m9c_x - 0.22}] $p_y
via [expr {$m9c_x + 0.22}] $p_y
wire metal2 $drain_column(Mpp) $p_y [expr {$m9c_x - 0.25}] $p_y 0.32
wire metal2 [expr {$m9c_x + 0.25}] $p_y [expr {$f(2) + 0.22}] $p_y 0.32
via $m9c_x $vcas_y
wire metal2 $g3 $vcas_y $m9c_x $vcas_y 0.32

# Mf: gate contacts below, drains (odd stripes) up to the rail, sources
# (even stripes) on a metal2 bar
set mf_pitch [expr {$follower_l + 0.29}]
set mf_x [expr {$mid - (1.14 + $mf_pitch * $follower_nf) / 2.0}]
set mf_y [expr {$ring_y2 + 0.46}]
device Mf $mf_x $mf_y sky130_fd_pr__nfet_01v8_lvt w $follower_w l $follower_l nf $follower_nf guard 1 topc 0
set source_y [expr {$mf_y + 1.5}]
for {set k 0} {$k <= $follower_nf} {incr k} {
    set x [expr {$mf_x + 0.57 + $mf_pitch * $k}]
    if {$k % 2} {
        rect metal1 [expr {$x - 0.115}] [expr {$mf_y + 10.7}] [expr {$x + 0.115}] $top
    } else {
        via $x $source_y
    }
}
wire metal2 [expr {$mf_x + 0.57}] $source_y [expr {$mf_x + 0.57 + $mf_pitch * $follower_nf}] $source_y 0.32
wire metal2 $mid $vb_y $mid $source_y 0.26

# Gate bar x, out past the ring to the channel
set x_end [expr {$mf_x - 0.925}]
rect metal1 [expr {$x_end - 0.13}] [expr {$mf_y + 0.395}] [expr {$mf_x + 0.405 + $mf_pitch * $follower_nf}] [expr {$mf_y + 0.625}]
via $x_end $x_y

# Channel tracks
wire metal2 $g2 $bsd_y $bsd_x $bsd_y 0.32
wire metal2 $g2 $vbs_y [expr {$c(Mps) + 0.65}] $vbs_y 0.32
wire metal2 $c(Mi1n) $en_y $pmos_centre(Mpp) $en_y 0.32
wire metal2 [expr {$c(Mi1n) + 0.65}] $enb_y $c(Mps) $enb_y 0.32
wire metal2 $g1 $vg_y [expr {$c(Mpg) + 0.65}] $vg_y 0.32
wire metal2 $g3 $x_y $x_end $x_y 0.32

# Ports in the schematic's order
pin iref metal2 [expr {$sx + 0.9}] [expr {$iref_y - 0.1}] [expr {$sx + 1.3}] [expr {$iref_y + 0.1}] 1
pin vb metal2 49.8 [expr {$vb_y - 0.1}] 50.2 [expr {$vb_y + 0.1}] 2
pin vg metal2 36.3 [expr {$vg_y - 0.1}] 36.7 [expr {$vg_y + 0.1}] 3
pin vbs metal2 36.3 [expr {$vbs_y - 0.1}] 36.7 [expr {$vbs_y + 0.1}] 4
pin vcas metal1 [expr {$g3 - 0.085}] 3.8 [expr {$g3 + 0.085}] 4.4 5
pin en metal2 37.5 [expr {$en_y - 0.1}] 37.9 [expr {$en_y + 0.1}] 6
pin vdda metal1 $row_x [expr {$top - 0.115}] $width [expr {$top + 0.585}] 7
pin vssa metal1 0 -0.585 $width 0.115 8

# ---------------------------------------------------------------------------
# Resistance estimates for veetra.resistance: none needed here

set channel [open lna_bias.res w]
puts $channel "# Generated by layout/lna_bias.tcl: gate, contact and route resistance that the capacitance-only extraction leaves out"
puts $channel "# No row: lna_bias holds DC nodes and feeds vg through R_f (37 kohm) and vbs through Rbs (18.6 kohm) into Cbs (1.8 pF), so a few ohms of contact and route resistance move no RF figure."
close $channel

writeall force lna_bias {*}[cellname list children lna_bias]
gds write lna_bias
quit -noprompt
