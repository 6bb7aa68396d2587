# Resistance estimates for the cell scripts, one row a resistor, for veetra.resistance

# Each material's figure in the kit's res corners, typical, low and high (its
# rescap parameters rp1, rm1 and so on: ohm a square, or ohm a cut for contacts
# and vias), and the kit model's tc1. For poly and its contacts the kit's
# continuous high-R parameters (sw_rp1 55.6, sw_rcp1 229) sit above the rescap
# corner's 53.52 and 213.88, so the high figure takes the larger. The sign-off
# takes a plain number for each estimate, so its netlists carry the high
# corner's values, where the noise figure is worst. A row gives the low and typical values too, for runs
# at those corners outside the sign-off.
array set kit_figure {
    poly {48.2 44 55.6 0.514e-3} li {12.2 10.31 14.02 0.6045e-3}
    metal1 {0.125 0.111 0.139 3.179e-3} metal2 {0.125 0.111 0.139 3.161e-3}
    metal3 {0.047 0.0407 0.0533 3.424e-3} metal4 {0.047 0.0407 0.0533 3.424e-3}
    metal5 {0.0285 0.02339 0.03361 3.5e-3}
    licon_poly {145.28 61.28 229 1.249e-3} licon_diff {182 103.6 296.1 0.2254e-3}
    licon_tap {600 411 789 0.525e-3} mcon {9.3 3.91 18.61 1.067e-3}
    via1 {4.5 2.75 11.85 1.081e-3} via2 {3.41 1.373 6.623 2.366e-3}
    via3 {3.41 1.373 6.623 2.366e-3} via4 {0.38 0.1224 0.7377 1.77e-3}
}

# Cut size, spacing and border of each contact in the tech's CIF output
array set cut_rule {
    licon {0.17 0.17 0} mcon {0.17 0.19 0} via1 {0.15 0.17 0.055}
    via2 {0.2 0.2 0.04} via3 {0.2 0.2 0.06} via4 {0.8 0.8 0.19}
}

# Generator geometry read from its output: a gate finger runs 0.11 um from the
# channel to a 0.33 um pad and 0.08 um into it before its one contact, and an
# S/D stripe has 0.23 um metal1 over a contact strip 0.12 um shorter than the
# finger.
set gate_stub 0.11
set gate_pad 0.33
set gate_pad_run 0.08
set stripe_metal 0.23

proc figure {name} {
    global kit_figure
    return [lindex $kit_figure($name) 0]
}

proc cuts {layer x y} {
    global cut_rule
    lassign $cut_rule($layer) size space border
    set count 1
    foreach side [list $x $y] {
        set count [expr {$count * max(1, int(floor(($side - 2 * $border + $space) / ($size + $space) + 1e-9)))}]
    }
    return $count
}

# A part is a dict of material and typical ohms; parts add in series, and
# branches in parallel share their parts by the square of their current
proc sheet {material squares} {
    return [dict create $material [expr {[figure $material] * $squares}]]
}
proc cut {layer count {material ""}} {
    if {$material eq ""} {set material $layer}
    return [dict create $material [expr {[figure $material] / double($count)}]]
}
proc total {part} {
    set sum 0.0
    dict for {material ohms} $part {set sum [expr {$sum + $ohms}]}
    return $sum
}
proc series {args} {
    set result {}
    foreach part $args {
        dict for {material ohms} $part {
            set before [expr {[dict exists $result $material] ? [dict get $result $material] : 0.0}]
            dict set result $material [expr {$before + $ohms}]
        }
    }
    return $result
}
proc scaled {part factor} {
    set result {}
    dict for {material ohms} $part {dict set result $material [expr {$ohms * $factor}]}
    return $result
}
proc parallel {args} {
    set conductance 0.0
    foreach part $args {set conductance [expr {$conductance + 1.0 / [total $part]}]}
    set result {}
    foreach part $args {
        set share [expr {1.0 / [total $part] / $conductance}]
        set result [series $result [scaled $part [expr {$share * $share}]]]
    }
    return $result
}

# Vias of a stack drawn 0.12 um inside its metal
proc stack_vias {x1 y1 x2 y2 from to} {
    set result {}
    for {set level $from} {$level < $to} {incr level} {
        set layer via$level
        set result [series $result [cut $layer [cuts $layer [expr {$x2 - $x1 - 0.24}] [expr {$y2 - $y1 - 0.24}]]]]
    }
    return $result
}

# Squares of a bus fed at source that gives equal currents to taps along it
proc bus {width source taps} {
    set count [llength $taps]
    set squares 0.0
    foreach direction {1 -1} {
        set beyond {}
        foreach tap $taps {
            set distance [expr {($tap - $source) * $direction}]
            if {$distance > 0} {lappend beyond $distance}
        }
        set previous 0.0
        set remaining [llength $beyond]
        foreach distance [lsort -real $beyond] {
            set squares [expr {$squares + ($distance - $previous) * ($remaining / double($count)) ** 2 / $width}]
            set previous $distance
            incr remaining -1
        }
    }
    return $squares
}

# A strap fed at one end, with equal taps over span after a lead
proc strap {material width lead span} {
    return [sheet $material [expr {($lead + $span / 3.0) / $width}]]
}

# One gate finger fed at one end: the channel's poly counts a third
proc gate_finger {width} {
    global gate_stub gate_pad gate_pad_run
    return [series [sheet poly [expr {$width / 0.15 / 3.0 + $gate_stub / 0.15 + $gate_pad_run / $gate_pad}]] \
        [cut licon 1 licon_poly] [cut mcon 1]]
}

# A finger whose free end a poly bar joins to its neighbours' pads: fed from
# both ends, R/12, with about half its current through one bar segment of
# bar_squares, R/4. Each pad's contact still carries one finger's current.
proc gate_finger_both {width bar_squares} {
    global gate_stub gate_pad gate_pad_run
    return [series [sheet poly [expr {$width / 0.15 / 12.0 + $bar_squares / 4.0 + $gate_stub / 0.15 + $gate_pad_run / $gate_pad}]] \
        [cut licon 1 licon_poly] [cut mcon 1]]
}

# Squares of the ends of a line, below and above long, that collect current
# evenly along length and deliver it between them
proc collected {length below above width} {
    set below [expr {max(0.0, $below)}]
    set above [expr {max(0.0, $above)}]
    return [expr {($below ** 3 + $above ** 3) / (3.0 * $length ** 2) / $width}]
}

# One S/D stripe of a finger width wide: contacts, li to the mcon between
# mcon_low and mcon_high, metal1 over the mcon to the via between via_low and
# via_high (um from the diffusion's edge)
proc sd_stripe {width mcon_low mcon_high via_low via_high} {
    global stripe_metal
    set contact [expr {$width - 0.12}]
    return [series [cut licon [cuts licon $contact 0.17] licon_diff] \
        [sheet li [collected $width $mcon_low [expr {$width - $mcon_high}] 0.17]] \
        [cut mcon [cuts mcon [expr {min($mcon_high - $mcon_low, $contact)}] 0.17]] \
        [sheet metal1 [collected $width [expr {$via_low - $mcon_low}] [expr {$mcon_high - $via_high}] $stripe_metal]] \
        [cut via1 [cuts via1 [expr {$via_high - $via_low}] 0.26]]]
}

# Stripes of one row carrying the given numbers of fingers, in parallel
proc stripes {part weights} {
    set sum 0.0
    set squares 0.0
    foreach weight $weights {
        set sum [expr {$sum + $weight}]
        set squares [expr {$squares + $weight * $weight}]
    }
    return [scaled $part [expr {$squares / ($sum * $sum)}]]
}

# Finger counts on the source (even) and drain (odd) stripes of a row
proc stripe_weights {fingers parity} {
    set weights {}
    for {set index $parity} {$index <= $fingers} {incr index 2} {
        lappend weights [expr {($index > 0) + ($index < $fingers)}]
    }
    return $weights
}

proc fmt {value} {
    if {$value >= 100} {return [format %.0f $value]}
    if {$value >= 10} {return [format %.1f $value]}
    if {$value >= 1} {return [format %.2f $value]}
    return [format %.3f $value]
}

# Writes one row from a procedure that returns its part and its arithmetic:
# the high corner's value, tc1 weighted by material, the low and typical
# values, and the note
proc estimate {channel label picker net procedure} {
    global kit_figure
    lassign [{*}$procedure] part arithmetic
    set typical [total $part]
    set tc1 0.0
    set low 0.0
    set high 0.0
    dict for {material ohms} $part {
        lassign $kit_figure($material) nominal least most coefficient
        set tc1 [expr {$tc1 + $coefficient * $ohms / $typical}]
        set low [expr {$low + $ohms * $least / $nominal}]
        set high [expr {$high + $ohms * $most / $nominal}]
    }
    puts $channel [format "%s %s %s %s tc1=%.4g low=%s typical=%s \"%s = %s at typical; %s at low R, %s at high R\"" \
        $label $picker $net [fmt $high] $tc1 [fmt $low] [fmt $typical] $arithmetic [fmt $typical] [fmt $low] [fmt $high]]
}
