# lna_fastcharge layout: en/fc NAND, inverter, transmission gate and Rs

cellname create lna_fastcharge
load lna_fastcharge

source [file join [file dirname [info script]] draw.tcl]

# Kit device whose guard ring has its lower left corner at x y
proc device {name x y type args} {
    box [um $x] [um $y] [um $x] [um $y]
    magic::gencell sky130::$type $name {*}$args guard 1
}

# Column centres in um, with the vssa ring line at y = 0. Rings of unequal
# height must not share a side, because their tap contacts would partly
# overlap. A 0.46 um gap keeps the taps 0.29 um apart and still merges the
# wells.
set c1 1.09
set c2 3.13
set c3 5.17
set c4 7.21
set c5 9.61
set top 15.31
set width 10.8

# NMOS row: gate contact on top only, ring tied to vssa along the bottom
set nmos {sky130_fd_pr__nfet_01v8 l 0.15 nf 1 botc 0 viagb 100}
device Ma3 [expr {$c1 - 0.79}] 0 {*}$nmos w 1
device Ma4 [expr {$c2 - 0.79}] 0 {*}$nmos w 1
device Mb2 [expr {$c3 - 0.79}] 0 {*}$nmos w 0.5
device Msn [expr {$c4 - 0.79}] 0 sky130_fd_pr__nfet_01v8_lvt l 0.15 nf 1 botc 0 viagb 100 w 4

# Rs keeps its taps 0.3 um clear of the PMOS well beside it
device Rs [expr {$c5 - 0.74}] 0 sky130_fd_pr__res_high_po_0p35 l 2 viagb 100

# PMOS row: gate contact below only, ring tied to vdda along the top
set pmos {sky130_fd_pr__pfet_01v8 l 0.15 nf 1 topc 0 viagt 100}
device Ma1 [expr {$c1 - 0.79}] [expr {$top - 2.31}] {*}$pmos w 1
device Ma2 [expr {$c2 - 0.79}] [expr {$top - 2.31}] {*}$pmos w 1
device Mb1 [expr {$c3 - 0.79}] [expr {$top - 2.31}] {*}$pmos w 1
device Msp [expr {$c4 - 0.79}] [expr {$top - 9.31}] sky130_fd_pr__pfet_01v8_lvt l 0.35 nf 1 topc 0 viagt 100 w 8

# Rails
rect metal1 0 -0.585 $width 0.115
rect metal1 0 [expr {$top - 0.115}] $width [expr {$top + 0.585}]

# Sources onto the rails: each stripe runs on to its ring's metal
foreach {column side} [list $c1 1 $c2 1 $c3 -1] {
    set x [expr {$column + $side * 0.22}]
    rect metal1 [expr {$x - 0.115}] 14.8 [expr {$x + 0.115}] $top
}
foreach {column side} [list $c2 1 $c3 -1] {
    set x [expr {$column + $side * 0.22}]
    rect metal1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] 0.5
}

# Gate lines from pad to pad: fc, en and fcb
wire metal1 $c1 1.75 $c1 13.515 0.17
wire metal1 $c2 1.75 $c2 13.515 0.17
wire metal1 $c3 1.25 $c3 13.515 0.17

# fcb: both NAND drains, the inverter and Msp
set fcb_x1 [expr {$c1 - 0.22}]
set fcb_x2 [expr {$c2 - 0.22}]
set fcb_tap [expr {$c3 - 0.4}]
via $fcb_x1 14.1
via $fcb_x1 1.2
via $fcb_x2 14.1
wire metal2 $fcb_x1 1.2 $fcb_x1 14.1
wire metal2 $fcb_x2 5.9 $fcb_x2 14.1
wire metal2 $fcb_x1 5.9 $fcb_tap 5.9
via $fcb_tap 5.9
set msp_gate [expr {$c4 + 0.1}]
wire metal1 $fcb_tap 5.9 $msp_gate 5.9
wire metal1 $msp_gate 5.9 $msp_gate 6.515 0.17

# na between the NAND's NMOS pair
via [expr {$c1 + 0.22}] 0.8
via [expr {$c2 - 0.22}] 0.8
wire metal2 [expr {$c1 + 0.22}] 0.8 [expr {$c2 - 0.22}] 0.8

# fci: inverter drains to the gate of Msn
set fci_x [expr {$c3 + 0.22}]
via $fci_x 14.1
via $fci_x 0.725
wire metal2 $fci_x 0.725 $fci_x 14.1
wire metal2 $fci_x 5.2 [expr {$c3 + 0.45}] 5.2
via [expr {$c3 + 0.45}] 5.2
wire metal1 [expr {$c3 + 0.45}] 5.2 $c4 5.2
wire metal1 $c4 4.75 $c4 5.2 0.17

# vg and vbr across the gap between Msn and Msp. Msp's longer gate puts
# its vbr stripe 0.2 um right of Msn's, so vbr steps over at the Rs branch.
set vg_x [expr {$c4 - 0.22}]
set vbr_x [expr {$c4 + 0.22}]
set vbr_top_x [expr {$c4 + 0.42}]
via $vg_x 4.3
via $vg_x 7.0
wire metal2 $vg_x 4.3 $vg_x 7.0
via $vbr_x 4.3
via $vbr_top_x 7.0
wire metal2 $vbr_x 4.3 $vbr_x 5.0
wire metal2 $vbr_x 5.0 $c5 5.0
wire metal2 $vbr_top_x 5.0 $vbr_top_x 7.0
via $c5 5.0

# vb out of the bottom contact of Rs to the cell's edge
via $c5 1.5
wire metal2 $c5 1.5 [expr {$width - 0.1}] 1.5

# Ports in the schematic's order
pin vb metal2 [expr {$width - 0.6}] 1.4 $width 1.6 1
pin vg metal2 [expr {$vg_x - 0.1}] 5.5 [expr {$vg_x + 0.1}] 6.0 2
pin fc metal1 [expr {$c1 - 0.085}] 8.0 [expr {$c1 + 0.085}] 8.5 3
pin en metal1 [expr {$c2 - 0.085}] 8.0 [expr {$c2 + 0.085}] 8.5 4
pin vdda metal1 0 [expr {$top - 0.115}] $width [expr {$top + 0.585}] 5
pin vssa metal1 0 -0.585 $width 0.115 6

writeall force lna_fastcharge {*}[cellname list children lna_fastcharge]
gds write lna_fastcharge
quit -noprompt
