set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]

drc off
gds readonly true
gds rescale false
foreach emitters {1 2 4 6 8} {
    gds read [file join $out npn13g2_nx$emitters.gds]
}
load lna_core
box 0 0 0 0

# common primitives

# stage 2 and the parts of stage 1 under it keep the coordinates of the
# floorplan with one upper hbt and are drawn xshift to the right
set xshift 0.0

proc paint_box {layer x1 y1 x2 y2} {
    global xshift
    box values [expr {$x1 + $xshift}]um ${y1}um [expr {$x2 + $xshift}]um ${y2}um
    paint $layer
}

# metals 1 to 7, where 6 and 7 are TopMetal1 and TopMetal2. Magic draws a via
# at the size of its cuts, so every metal covers the rectangle and the cuts are
# set in by each via's enclosure rule. A via that does not fit stops the build,
# because magic would leave it out without a word.
proc via_stack {x1 y1 x2 y2 from to} {
    set inset {0 0.06 0.06 0.06 0.06 0.35 0}
    set least {0 0.2 0.2 0.2 0.2 0.62 1.9}
    for {set metal $from} {$metal <= $to} {incr metal} {
        paint_box metal$metal $x1 $y1 $x2 $y2
    }
    for {set via $from} {$via < $to} {incr via} {
        set d [lindex $inset $via]
        set room [expr {min($x2 - $x1, $y2 - $y1) - 2 * $d + 1e-6}]
        if {$room < [lindex $least $via]} {
            error "via$via does not fit in $x1 $y1 $x2 $y2"
        }
        paint_box via$via [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}

# one cell per kind and size, made once
proc device_cell {kind args} {
    global device_cells
    set key "$kind $args"
    if {![info exists device_cells($key)]} {
        set device_cells($key) [magic::gencell_makecell sg13g2::$kind {*}$args]
        load lna_core
    }
    return $device_cells($key)
}

# the cell's origin at x y (a generated device's centre, an npn's first emitter)
proc place {name cell x y {orient 0}} {
    global xshift
    select clear
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [expr {$x + $xshift}]um ${y}um
    identify $name
    select clear
}

proc device {name kind x y orient args} {
    place $name [device_cell $kind {*}$args] $x $y $orient
}

proc pin {name x1 y1 x2 y2} {
    paint_box metal7 $x1 $y1 $x2 $y2
    label $name c metal7
    port make
}

# heights above metal1 from the kit's cross-section, for the vertical part
# of a route
proc metal_z {metal} {
    return [lindex {0 0 0.96 1.99 3.02 4.05 5.39 10.19} $metal]
}

# routes are counted at 1 pH/um, via stacks included. place says where the
# route sits in the extracted netlist: at cap NODE RETURN, at DEVICE PIN,
# in coil NAME, part of ROUTE or dc
proc report_route {name lateral vias place} {
    puts [format "route %s %.2f um (%.2f lateral, %.2f in vias) %s" \
        $name [expr {$lateral + $vias}] $lateral $vias $place]
}

# substrate tap: p+ diffusion, contacts and metal1
proc tap {x1 y1 x2 y2} {
    paint_box psd $x1 $y1 $x2 $y2
    paint_box m1 $x1 $y1 $x2 $y2
    paint_box psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

# the top row: every hbt of both cascodes and both mirror halves with its
# first emitter at y 292, their pins above them on the top edge; q6, q3 and
# q4 before xshift
set row_y 292.0
array set row_x {q5 121.915 qs 132.465 q1 150.915 q2a 173.405 q2b 187.575}
array set row_x {q6 167.925 q3 178.475 q4 200.625}

# the room that qs and the split of q2 take in the row, by which stage 2 moves
set stage2_shift 37.6

# lower hbt's collector (base up) out at its right end and over the damping
# resistor's top end on metal2 into the upper hbt's emitter
proc cascode_link {xl xu y0} {
    paint_box m1 [expr {$xl + 13.875}] [expr {$y0 - 1.46}] [expr {$xl + 14.92}] [expr {$y0 - 1.02}]
    via_stack [expr {$xl + 14.12}] [expr {$y0 - 1.46}] [expr {$xl + 14.92}] [expr {$y0 - 1.02}] 1 2
    paint_box m2 [expr {$xl + 14.12}] [expr {$y0 - 1.46}] [expr {$xl + 14.92}] [expr {$y0 + 0.4}]
    paint_box m2 [expr {$xl + 14.12}] [expr {$y0 - 0.3}] [expr {$xu - 0.925}] [expr {$y0 + 0.4}]
}

# the same link out of the left end of q1's collector, into an upper hbt
# whose emitter strip ends at xe
proc cascode_link_left {xl xe y0} {
    paint_box m1 [expr {$xl - 1.97}] [expr {$y0 - 1.46}] [expr {$xl - 0.925}] [expr {$y0 - 1.02}]
    via_stack [expr {$xl - 1.97}] [expr {$y0 - 1.46}] [expr {$xl - 1.17}] [expr {$y0 - 1.02}] 1 2
    paint_box m2 [expr {$xl - 1.97}] [expr {$y0 - 1.46}] [expr {$xl - 1.17}] [expr {$y0 + 0.4}]
    paint_box m2 $xe [expr {$y0 - 0.3}] [expr {$xl - 1.17}] [expr {$y0 + 0.4}]
}

# damping resistor of a cascode base, upright in the gap beside the upper
# hbt (toward left or right of it): the near head on the base strip, whose
# end is at base, the far head on a feed column whose topmetal1 reaches the
# decoupling cap's top plate. The cap lies on the given side of the column.
# drop sets the resistor's foot below the row, and pieces the y ranges of the
# column's metal5 and topvia1 (two by default). Returns the x of both heads,
# of the cap's edge by the column and of the column's edges, and the base
# side's lateral length.
proc damping {name size base y0 toward side {drop 20.76} {pieces {}}} {
    set w [dict get $size w]
    set l [dict get $size l]
    set s [expr {$toward eq "left" ? -1.0 : 1.0}]

    # the near head as close to the ring as unrelated poly may come to the
    # hbt's TRANS marker (0.9 um)
    set xa [expr {$base + $s * 2.525}]
    set xc [expr {$xa + $s * ($l / 2.0 + 0.28)}]
    set xb [expr {$xc + $s * ($l / 2.0 + 0.28)}]
    set ylo [expr {$y0 - $drop}]
    set yhi [expr {$ylo + $w - 0.04}]
    device $name rppd $xc [expr {($ylo + $yhi) / 2.0}] 90 {*}$size bar 0 guard 0 vias 0

    # near head up to the base strip
    paint_box m1 [expr {$xa - 0.08}] $ylo [expr {$xa + 0.08}] [expr {$y0 - 1.02}]
    paint_box m1 [expr {min($xa - 0.08, $base)}] [expr {$y0 - 1.26}] [expr {max($xa + 0.08, $base)}] [expr {$y0 - 1.02}]

    # the feed column stops short of the resistor body up to metal4; its
    # metal5 and topvia1 are 0.62 um wide and centred on the far head, 0.24 um
    # from the cap's bottom plate, in pieces so that none runs 10 um beside
    # the plate. The far head's wire runs back to the column, so rd drawn with
    # w and l swapped still joins both nets.
    set feed [expr {$xa + $s * 2.06}]
    if {$s < 0} {
        set column_left [expr {$feed - 0.415}]
        set column_right [expr {$feed + 0.205}]
    } else {
        set column_left [expr {$feed - 0.205}]
        set column_right [expr {$feed + 0.415}]
    }
    set feed_bottom [expr {$y0 - 17.5}]
    set feed_top [expr {$y0 - 2.8}]
    if {$side eq "left"} {
        set cap_edge [expr {$feed - 1.15}]
    } else {
        set cap_edge [expr {$feed + 1.15}]
    }
    paint_box m1 [expr {min($xb - 0.08, $column_left)}] $ylo [expr {max($xb + 0.08, $column_right)}] [expr {$ylo + 1.0}]
    paint_box m1 $column_left $ylo $column_right $feed_bottom
    via_stack $column_left $feed_bottom $column_right $feed_top 1 4
    if {$pieces eq ""} {
        set middle [expr {($feed_bottom + $feed_top) / 2.0}]
        set pieces [list [list $feed_bottom [expr {$middle - 0.15}]] [list [expr {$middle + 0.15}] $feed_top]]
    }
    foreach piece $pieces {
        lassign $piece y1 y2
        paint_box m5 [expr {$feed - 0.31}] $y1 [expr {$feed + 0.31}] $y2
        if {$s < 0} {
            paint_box via4 [expr {$feed - 0.25}] [expr {$y1 + 0.06}] [expr {$column_right - 0.06}] [expr {$y2 - 0.06}]
        } else {
            paint_box via4 [expr {$column_left + 0.06}] [expr {$y1 + 0.06}] [expr {$feed + 0.25}] [expr {$y2 - 0.06}]
        }
        paint_box via5 [expr {$feed - 0.31}] $y1 [expr {$feed + 0.31}] $y2
    }
    set bottom [lindex $pieces 0 0]
    set top [lindex $pieces end 1]
    if {$side eq "left"} {
        paint_box m6 [expr {$cap_edge - 1.0}] $bottom [expr {$feed + 0.66}] $top
    } else {
        paint_box m6 [expr {$feed - 0.66}] $bottom [expr {$cap_edge + 1.0}] $top
    }
    set lateral [expr {abs($xa - $base) + abs($xb - $xa) + abs($cap_edge - $xb)}]
    return [list $xa $xb $cap_edge $column_left $column_right $lateral]
}

# rt from vcc and rl onto the diode qd, casd between them at the foot of the
# feed column; stage 2's group is stage 1's moved right by dx
proc divider {index dx rt rl column_right} {
    set x [expr {121.5 + $dx}]
    device rt$index rppd $x 262.5 0 {*}$rt bar 0 guard 0 vias 0
    device rl$index rppd [expr {$x + 6.0}] 256.0 0 {*}$rl bar 0 guard 0 vias 0

    # casd, up the feed column to the damping resistor
    paint_box m1 [expr {$x - 0.23}] 265.12 [expr {$x + 0.23}] 266.2
    paint_box m1 [expr {$x - 0.3}] 266.2 $column_right 267.6
    paint_box m1 [expr {$column_right - 0.62}] 266.2 $column_right 271.5

    # qd diode-connected, emitter down to the bus
    place qd$index npn13g2_nx1 [expr {$x + 12.0}] 249.5
    paint_box m1 [expr {$x + 9.5}] 248.24 [expr {$x + 11.1}] 248.48
    paint_box m1 [expr {$x + 9.5}] 250.51 [expr {$x + 11.1}] 250.75
    paint_box m1 [expr {$x + 9.5}] 245.54 [expr {$x + 10.3}] 250.75
    paint_box m1 [expr {$x + 5.77}] 245.54 [expr {$x + 10.3}] 246.2
    paint_box m2 [expr {$x + 11.3}] 230.0 [expr {$x + 12.7}] 250.0
    tap [expr {$x + 16.25}] 246.6 [expr {$x + 17.05}] 252.8
    paint_box m1 [expr {$x + 16.25}] 230.0 [expr {$x + 17.05}] 246.6

    # vcc from the rail
    paint_box m1 $x 258.0 [expr {$x + 1.0}] 260.0
    via_stack [expr {$x - 0.6}] 256.5 [expr {$x + 1.4}] 260.0 1 3
    paint_box m3 [expr {$x - 0.6}] 234.0 [expr {$x + 1.4}] 260.0
}

# region a: pads, cin, stage 1 with q5's group, strap g1

proc draw_stage1 {} {
    global row_x row_y stage2_shift le_stack le_plate
    set y0 $row_y
    set x5 $row_x(q5)
    set x1 $row_x(q1)

    # resistors without bar contacts (CntB.h1), guard ring or metal2 on their heads
    set res {bar 0 guard 0 vias 0}

    # sizes, one device a line
    # re5 is wide and short because it is only some ohms
    set cin {w 10.62 l 10.62}
    # rb1 long for little noise current at b1, rb5 four of its units
    set rb1 {w 1 l 3.2}
    set rb5 {w 1 l 3.2}
    set re5 {w 20 l 0.5}

    # ground, signal and ground pads, the column's top at the core's edge
    set pad [device_cell bondpad width 60 height 60 shape square depth 1]
    place padg1 $pad 30 70
    place pad $pad 30 170
    place padg2 $pad 30 270

    # strap g1, the buses of region a and the ground pads' ties
    foreach layer {metal1 metal2} {
        paint_box $layer 60 0 68 232
        paint_box $layer 20 26 68 32
        paint_box $layer 20 226 [expr {220.5 + $stage2_shift}] 232
    }
    paint_box metal7 20 30 40 40
    via_stack 21 26 39 39 1 7
    paint_box metal7 20 232 40 240
    via_stack 21 226 39 239 1 7

    # pins, each coil's pair at least 10 um apart, le's gnd pin right of e1
    set e1_left [expr {$x1 - 2.35}]
    set b1_right [expr {$e1_left - 2.0}]
    set le_stack [list [expr {$e1_left + 20.0}] [expr {$e1_left + 30.0}]]
    lassign $le_stack le_left le_right
    pin gnd 25 290 35 300
    pin rfin 65 290 75 300
    pin rf1 80 290 90 300
    pin b1 [expr {$b1_right - 10.0}] 290 $b1_right 300
    pin e1 $e1_left 290 [expr {$e1_left + 10.0}] 300
    pin gnd $le_left 290 $le_right 300

    # rfin from the pad up to its pin, cin beside the pad with its bottom
    # plate on the pad side, rf1 from cin's top plate up to its pin. Each
    # strip then lies in series with its own coil, never with the signal.
    # Both strips are 10 um wide and run 60 and more um beside the ground pad
    # and each other, so they keep 5 um from both (TM2.bR).
    paint_box metal7 60 180 75 195
    paint_box metal7 65 180 75 300
    device cin cap_cmim 87 190 0 {*}$cin guard 0
    paint_box metal5 64.5 186 81.2 194
    via_stack 64.5 186 71.5 194 5 7
    paint_box metal6 82 194 92 200.5
    via_stack 82 197.5 90 200.5 6 7
    paint_box metal7 80 197.5 90 300
    report_route rfin [expr {(70 - 60) + (290 - 187.5)}] 0 {in coil xlesd}
    report_route rf1 [expr {290 - 195.31}] [expr {[metal_z 7] - [metal_z 6]}] {in coil xlb}

    # q5 and q1 base up under their pins
    place q5 npn13g2_nx2 $x5 $y0 v
    place q1 npn13g2_nx8 $x1 $y0 v

    # e1: the emitter strip lies under its pin, so the route is the stack alone
    via_stack [expr {$x1 - 0.825}] [expr {$y0 - 0.77}] [expr {$e1_left + 9.9}] [expr {$y0 + 0.785}] 2 6
    via_stack [expr {$x1 - 0.925}] [expr {$y0 - 0.94}] [expr {$e1_left + 10.0}] [expr {$y0 + 0.96}] 6 7
    report_route e1 0 [expr {[metal_z 7] - [metal_z 2]}] {in coil xle}

    # b1: q1's base widened inside its ring, out at the left on metal3 above
    # the e1 stack to the pin's stack
    set b1_bottom [expr {$y0 + 1.03}]
    set b1_top [expr {$y0 + 2.4}]
    set b1_stack [expr {$b1_right - 2.0}]
    paint_box metal1 [expr {$x1 - 0.975}] [expr {$y0 + 1.02}] [expr {$x1 + 13.925}] $b1_top
    via_stack [expr {$x1 - 0.925}] $b1_bottom [expr {$x1 + 1.575}] $b1_top 1 3
    paint_box metal3 $b1_stack $b1_bottom [expr {$x1 + 1.575}] $b1_top
    via_stack $b1_stack [expr {$y0 + 0.5}] [expr {$b1_stack + 1.9}] $b1_top 3 7
    set rise [expr {($b1_bottom + $b1_top) / 2.0 - ($y0 + 1.14)}]
    report_route b1 [expr {($x1 - 0.975) - ($b1_stack + 0.95) + $rise}] [metal_z 7] {in coil xlb}

    # rb1 from b1 to vb1, in one row with rb5's units, their lower heads
    # where 1.6 um units had them and the upper ones 1.6 um higher
    device rb1 rhigh [expr {$x1 + 3.375}] 297.7 0 {*}$rb1 {*}$res
    paint_box metal1 [expr {$x1 + 2.895}] 294.0 [expr {$x1 + 3.855}] 295.9
    paint_box metal1 [expr {$x1 + 0.875}] 299.5 [expr {$x1 + 3.855}] 299.9
    via_stack [expr {$x1 + 0.875}] 297.4 [expr {$x1 + 2.475}] 299.6 1 3

    # ground beside q5: the tap between q5 and qs and the column down to the
    # bus; the bar under q5 and qs is drawn with qs
    tap [expr {$x5 + 5.8}] 287.8 [expr {$x5 + 6.6}] 295.0
    paint_box metal1 110.0 287.0 [expr {$x5 + 0.925}] 287.8
    via_stack 110.0 230.0 112.0 287.8 1 2

    # le's gnd pin straight down onto cd1's bottom plate and the bar
    via_stack $le_left 290.0 $le_right 291.9 5 7
    set le_plate [list $le_left 287.0 $le_right 291.9]
    paint_box metal5 {*}$le_plate
    report_route le_gnd [expr {(290.0 + 291.9) / 2.0 - (287.0 + 287.8) / 2.0}] [expr {[metal_z 7] - [metal_z 2]}] {in coil xle}

    # rb5: four units of rb1's size above q5, b5 at the first
    paint_box metal1 [expr {$x5 - 0.975}] [expr {$y0 + 1.02}] [expr {$x5 + 2.825}] [expr {$y0 + 2.4}]
    paint_box metal1 [expr {$x5 + 1.445}] 294.0 [expr {$x5 + 2.405}] 295.9
    foreach {name dx} {rb5d 1.925 rb5c -0.275 rb5b -2.475 rb5a -4.675} {
        device $name rhigh [expr {$x5 + $dx}] 297.7 0 {*}$rb5 {*}$res
    }
    paint_box metal1 [expr {$x5 - 0.755}] 299.5 [expr {$x5 + 2.405}] 299.66
    paint_box metal1 [expr {$x5 - 2.955}] 295.74 [expr {$x5 + 0.205}] 295.9
    paint_box metal1 [expr {$x5 - 5.155}] 299.5 [expr {$x5 - 1.995}] 299.66
    paint_box metal1 100.0 295.74 [expr {$x5 - 4.195}] 295.9
    via_stack 100.0 295.0 102.0 299.6 1 4

    # re5a to re5c under q5, their ends shared in pairs, e5 left and ground right
    foreach {name y} {re5a 284.3 re5b 281.9 re5c 279.5} {
        device $name rppd [expr {$x5 + 9.35}] $y 0 {*}$re5 {*}$res
    }
    paint_box metal1 [expr {$x5 - 0.63}] 282.35 [expr {$x5 + 19.33}] 283.85
    paint_box metal1 [expr {$x5 - 0.63}] 279.95 [expr {$x5 + 19.33}] 281.45
    paint_box metal1 [expr {$x5 - 0.63}] 284.5 [expr {$x5 + 0.35}] 285.3
    paint_box metal1 [expr {$x5 + 18.35}] 278.4 [expr {$x5 + 19.33}] 279.1
    paint_box metal2 [expr {$x5 - 0.55}] 279.95 [expr {$x5 + 0.25}] 292.785
    via_stack [expr {$x5 - 0.55}] 284.55 [expr {$x5 + 0.25}] 285.25 1 2
    via_stack [expr {$x5 - 0.55}] 280.1 [expr {$x5 + 0.25}] 281.3 1 2
    paint_box metal2 [expr {$x5 + 18.45}] 277.6 [expr {$x5 + 19.25}] 283.85
    via_stack [expr {$x5 + 18.45}] 282.4 [expr {$x5 + 19.25}] 283.8 1 2
    via_stack [expr {$x5 + 18.45}] 278.4 [expr {$x5 + 19.25}] 279.1 1 2
    paint_box metal2 [expr {$x5 + 18.45}] 283.85 [expr {$x5 + 19.25}] 287.8

    # vb1: q5's collector, rb5a and rb1 onto the trunk down to the bias's vb1 wire
    paint_box metal1 [expr {$x5 - 0.925}] [expr {$y0 - 2.9}] [expr {$x5 + 2.775}] [expr {$y0 - 1.02}]
    paint_box metal1 100.0 [expr {$y0 - 2.9}] [expr {$x5 + 2.775}] [expr {$y0 - 2.0}]
    via_stack 100.0 [expr {$y0 - 3.4}] 102.0 [expr {$y0 - 1.5}] 1 4
    paint_box metal3 100.0 297.4 [expr {$x1 + 2.475}] 299.6
    paint_box metal4 100.0 79.0 102.0 299.6
}

# stage 1's upper row: qs left of q1, then q2a and q2b right of it, collectors
# up and every emitter on c1. Each cap's bottom plate sits on the ground bar,
# which runs under the row in pieces between the feed columns, joined on
# metal5 above the columns' tops.

# tap bar under an hbt of the row, its stack up to the cap plates
proc ground_bar {x1 x2} {
    tap $x1 287.0 $x2 287.8
    via_stack $x1 287.0 $x2 287.8 1 5
}

# ground plane: metals from..to over the rectangle, its vias kept 0.6 um
# inside, where their cuts cannot fall out of step with those of a stack
# that it meets
proc ground_plane {x1 y1 x2 y2 from to} {
    for {set metal $from} {$metal <= $to} {incr metal} {
        paint_box metal$metal $x1 $y1 $x2 $y2
    }
    via_stack [expr {$x1 + 0.6}] [expr {$y1 + 0.6}] [expr {$x2 - 0.6}] [expr {$y2 - 0.6}] $from $to
}

# metal5 over a feed column's top, from one bottom plate to the next
proc ground_bridge {x1 x2} {
    paint_box m5 $x1 289.45 $x2 290.2
}

# lateral length on metal5 from a bottom plate to le's gnd stack
proc to_le_stack {plate_left plate_right} {
    global le_stack
    lassign $le_stack left right
    return [expr {max(0.0, $left - $plate_right, $plate_left - $right)}]
}

# gap on a metal plane between two rectangles, x1 y1 x2 y2 each
proc plane_gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    return [expr {max(0.0, $bx1 - $ax2, $ax1 - $bx2) + max(0.0, $by1 - $ay2, $ay1 - $by2)}]
}

proc draw_cascode1 {} {
    global row_x row_y stage2_shift casbd le_stack cdh_plate le_plate
    set y0 $row_y
    set x5 $row_x(q5)
    set x1 $row_x(q1)
    set xs $row_x(qs)
    set x2a $row_x(q2a)
    set x2b $row_x(q2b)
    set z2 [metal_z 2]
    set z5 [metal_z 5]
    set z6 [metal_z 6]
    set z7 [metal_z 7]
    set res {bar 0 guard 0 vias 0}

    # sizes, one device a line
    # the damping resistors and rdump are wide and short because each is
    # only some ohms
    set cd1 {w 16 l 16}
    set cdh {w 14 l 14}
    set cdl {w 14 l 14}
    set cdump {w 16 l 16}
    set rd1 {w 20 l 0.5}
    set rdh {w 20 l 0.5}
    set rdl {w 20 l 1.5}
    set rdump {w 20 l 0.5}
    set rsh1 {w 1.5 l 0.5}
    set rt1 {w 0.5 l 4.84}
    set rl1 {w 0.5 l 20.2}

    place qs npn13g2_nx6 $xs $y0 0
    place q2a npn13g2_nx2 $x2a $y0 0
    place q2b npn13g2_nx6 $x2b $y0 0

    # c1 from both ends of q1's collector: left into qs, right into q2a and
    # on into q2b. Each branch is counted from the collector's end along
    # metal2 to the near end of the emitter strip.
    cascode_link_left $x1 [expr {$xs + 10.175}] $y0
    cascode_link $x1 $x2b $y0
    set rise [expr {($y0 + 0.05) - ($y0 - 1.24)}]
    report_route c1_qs [expr {($x1 - 0.925) - ($xs + 10.175) + $rise}] $z2 {at xs1_xqs e}
    report_route c1_q2a [expr {($x2a - 0.925) - ($x1 + 13.875) + $rise}] $z2 {at xs1_xq2a e}
    report_route c1_q2b [expr {($x2b - 0.925) - ($x1 + 13.875) + $rise}] $z2 {at xs1_xq2b e}

    # c2: both collectors joined on metal3, the stack and the pin over the
    # left end of q2b's collector, which carries three quarters of the current
    set c2_left [expr {$x2b - 7.0}]
    set c2_right [expr {$x2b + 3.0}]
    via_stack [expr {$x2a + 0.5}] [expr {$y0 + 1.02}] [expr {$x2a + 2.775}] [expr {$y0 + 1.46}] 1 3
    via_stack [expr {$x2b - 0.925}] [expr {$y0 + 1.02}] [expr {$x2b + 1.2}] [expr {$y0 + 1.46}] 1 3
    paint_box m3 [expr {$x2a + 0.5}] [expr {$y0 + 0.96}] [expr {$x2b + 1.2}] [expr {$y0 + 2.86}]
    via_stack $c2_left [expr {$y0 + 0.96}] $c2_right [expr {$y0 + 2.86}] 3 7
    pin c2 $c2_left 290 $c2_right 300
    report_route c2 0 [expr {$z7 - [metal_z 3]}] {in coil xlc1}
    report_route c2_q2a [expr {$c2_left - ($x2a + 2.775)}] [metal_z 3] {at xs1_xq2a c}
    report_route c2_q2b 0 [metal_z 3] {at xs1_xq2b c}

    # cm over the right end of q2b's collector, the m pin over its top plate
    set cm_x [expr {$x2b + 10.05}]
    set cm_y 294.5
    device cm cap_cmim $cm_x $cm_y 0 w 5.36 l 5.36 guard 0
    via_stack [expr {$cm_x - 3.28}] [expr {$y0 + 1.02}] [expr {$x2b + 10.175}] [expr {$y0 + 1.46}] 1 5
    via_stack [expr {$cm_x - 2.4}] [expr {$cm_y - 2.4}] [expr {$cm_x + 2.4}] [expr {$cm_y + 2.4}] 6 7
    pin m [expr {$cm_x - 5.0}] 290 [expr {$cm_x + 5.0}] 300
    report_route c2_to_cm 0 $z5 {in coil xlm}
    report_route m_to_cm_top 0 [expr {$z7 - $z6}] {in coil xlm}

    # rsh1 above q2a from its collector, over to vs1 on metal4
    device rsh1 rppd [expr {$x2a + 2.225}] 297.6 90 {*}$rsh1 {*}$res
    paint_box metal1 [expr {$x2a + 2.61}] [expr {$y0 + 1.02}] [expr {$x2a + 3.11}] 297.6
    paint_box metal1 [expr {$x2a - 0.875}] 297.12 [expr {$x2a + 1.755}] 298.08
    via_stack [expr {$x2a - 0.875}] 296.6 [expr {$x2a + 0.725}] 298.6 1 4
    paint_box metal4 [expr {$x2a - 0.875}] 298.0 [expr {192.0 + $stage2_shift}] 299.6
    set strip [expr {(192.0 + $stage2_shift) - ($x2a - 0.875) + ($x2a + 1.755) - ($x2a - 0.875)}]
    report_route rsh1_strip $strip [metal_z 7] {at res vs1 c2}

    # casb_lg: rdl in the gap right of qs, cdl over q1; its feed column
    # carries casbd_lg down to the gain switch
    lassign [damping rdl $rdl [expr {$xs + 10.225}] $y0 right right] xa xb cap_edge column_left column_right lg_base
    set plane_left [expr {$column_right + 0.61}]
    set cdl_x [expr {$cap_edge + 7.0}]
    device cdl cap_cmim $cdl_x [expr {$y0 - 9.38}] 0 {*}$cdl guard 0
    set lg_along [to_le_stack [expr {$cdl_x - 7.6}] [expr {$cdl_x + 7.6}]]
    paint_box m4 $column_left 222.0 $column_right [expr {$y0 - 17.5}]
    set casbd(lg) [list $column_left $column_right]

    # ground bar under q5 and qs up to rdl, under q1 and q2a from it
    tap [expr {$x5 + 5.8}] 287.0 [expr {$xa - 0.93}] 287.8
    via_stack [expr {$x5 + 0.925}] 287.0 [expr {$xa - 0.93}] 287.8 1 5
    set q1_bar [expr {$column_right + 0.6}]

    # vdump: cdump under qs, its top plate up over qs to qs's collector on
    # topmetal1; rdump under it from the rail
    set cdump_x [expr {$xs + 4.625}]
    set cdump_top [expr {$y0 - 2.38}]
    device cdump cap_cmim $cdump_x [expr {$cdump_top - 8.0}] 0 {*}$cdump guard 0
    via_stack [expr {$xs + 1.0}] [expr {$y0 + 1.02}] [expr {$xs + 9.0}] [expr {$y0 + 1.46}] 1 3
    via_stack [expr {$xs + 1.0}] [expr {$y0 + 0.96}] [expr {$xs + 9.0}] [expr {$y0 + 2.86}] 3 6
    paint_box m6 [expr {$xs + 1.0}] [expr {$y0 - 3.0}] [expr {$xs + 9.0}] [expr {$y0 + 2.86}]
    set collector [expr {($y0 + 1.24) - $cdump_top}]
    set vdump_along [to_le_stack [expr {$cdump_x - 8.6}] [expr {$cdump_x + 8.6}]]
    ground_bridge [expr {$cdump_x + 8.5}] [expr {$cdl_x - 7.5}]
    device rdump rppd [expr {$xs + 7.325}] 262.0 0 {*}$rdump {*}$res
    set x [expr {$xs + 5.725}]
    via_stack $x 262.45 [expr {$x + 3.0}] 263.05 1 2
    paint_box m2 $x 262.45 [expr {$x + 3.0}] 272.4
    via_stack $x 268.4 [expr {$x + 3.0}] 272.4 2 6
    paint_box m6 $x 268.4 [expr {$x + 3.0}] 274.5
    via_stack $x 260.8 [expr {$x + 3.0}] 261.55 1 3
    paint_box m3 $x 234.0 [expr {$x + 3.0}] 261.55

    # cas1: rd1 in the gap right of q2a, cd1 left of it under le's gnd pin,
    # divider rt1 and rl1 onto qd1. rd1's column carries topvia1 only low and
    # rdh's only high, so that the two columns can stand side by side, and
    # rd1's foot is below rdh's, so that rd1 with w and l swapped passes under
    # rdh.
    lassign [damping rd1 $rd1 [expr {$x2a + 2.825}] $y0 right left 23.0 {{274.5 280.1}}] \
        xa xb cap_edge column_left column_right cd1_base
    set cd1_x [expr {$cap_edge - 8.0}]
    device cd1 cap_cmim $cd1_x [expr {$y0 - 11.5}] 0 {*}$cd1 guard 0
    set cd1_along [to_le_stack [expr {$cd1_x - 8.6}] [expr {$cd1_x + 8.6}]]
    ground_bar $q1_bar [expr {$xa - 0.93}]
    set plane_right [expr {$xa - 0.7}]
    divider 1 0 $rt1 $rl1 $column_right

    # cdl's and cd1's bottom plates end 0.04 um apart, which metal5 spacing
    # does not allow, so they are joined
    paint_box m5 [expr {$cdl_x + 7.5}] [expr {$y0 - 16.98}] [expr {$cd1_x - 8.5}] [expr {$y0 - 2.9}]

    # casb_hg: rdh in the gap left of q2b, cdh under q2b; its feed column
    # carries casbd_hg down to the gain switch
    lassign [damping rdh $rdh [expr {$x2b - 0.975}] $y0 left right 20.76 {{282.0 289.2}}] \
        xa xb cap_edge column_left column_right hg_base
    set cdh_x [expr {$cap_edge + 7.0}]
    device cdh cap_cmim $cdh_x [expr {$y0 - 9.38}] 0 {*}$cdh guard 0
    set hg_along [to_le_stack [expr {$cdh_x - 7.6}] [expr {$cdh_x + 7.6}]]
    set cdh_plate [list [expr {$cdh_x - 7.6}] [expr {$y0 - 16.98}] [expr {$cdh_x + 7.6}] [expr {$y0 - 1.78}]]
    ground_bar [expr {$x2b - 2.57}] [expr {161.0 + $stage2_shift}]
    ground_bridge [expr {[lindex $le_stack 1] - 0.1}] [expr {$cdh_x - 7.5}]
    paint_box m4 $column_left 219.5 $column_right [expr {$y0 - 17.5}]
    set casbd(hg) [list $column_left $column_right]

    # stage 1's ground plane: metal1 to metal4 under the plates of cdl, cd1
    # and cdh between the damping resistors, and metal3 and metal4 over re5
    # under cdump, each tied to its plates and the bar. The plane keeps
    # 0.6 um from every other net, the rule for metal wider than 5 um.
    set bottom [expr {$y0 - 16.88}]
    ground_plane $plane_left $bottom $plane_right 287.0 1 5
    ground_plane [expr {$xa + 0.73}] $bottom [expr {$cdh_x + 7.6}] 287.0 1 5
    ground_plane [expr {$cdump_x - 8.5}] [expr {$cdump_top - 16.5}] [expr {$cdump_x + 8.5}] 287.0 3 5

    # each loop from the base, or qs's collector, through the cap to its
    # bottom plate, and on metal5 back to le's gnd stack
    set ground [expr {$z5 - $z2}]
    foreach {name base along cap} [list cd1_loop $cd1_base $cd1_along xs1_casd1 \
            casb_hg_loop $hg_base $hg_along casbd_hg casb_lg_loop $lg_base $lg_along casbd_lg] {
        report_route ${name}_base $base $z6 "part of $name"
        report_route ${name}_ground $along $ground "part of $name"
        report_route $name [expr {$base + $along}] [expr {$z6 + $ground}] "at cap $cap gnd"
    }
    report_route vdump_loop_collector $collector $z6 {part of vdump_loop}
    report_route vdump_loop_ground $vdump_along $ground {part of vdump_loop}
    report_route vdump_loop [expr {$collector + $vdump_along}] [expr {$z6 + $ground}] {at cap xs1_vdump gnd}
}

# vs1: cs1 upright between cdh and cd2, its bottom plate joined to cdh's and
# so to le's gnd stack, its top plate fed from the pin at the corner nearest
# that stack; rs1 from the rail

proc draw_vs1 {} {
    global stage2_shift cdh_plate le_plate
    set res {bar 0 guard 0 vias 0}

    # sizes, one device a line
    # cs1 is tall and narrow to fit the gap between cdh and cd2
    # rs1 is wide and short because it carries the whole of stage 1's current
    set cs1 {w 15 l 60}
    set rs1 {w 20 l 1.27}

    lassign $cdh_plate cdh_left cdh_bottom cdh_right cdh_top
    set left [expr {$cdh_right + 0.835}]
    set top 286.4
    device cs1 cap_cmim [expr {$left + 7.5}] [expr {$top - 30.0}] 0 {*}$cs1 guard 0
    set plate [list [expr {$left - 0.6}] [expr {$top - 60.6}] [expr {$left + 15.6}] [expr {$top + 0.6}]]
    paint_box m5 [expr {$cdh_right - 0.1}] [expr {$cdh_bottom + 1.0}] [expr {$left - 0.5}] [expr {$top + 0.6}]

    # the plane under cs1 on metal1 and metal2, and up to the plate where
    # vb2's riser leaves room. Its metal1 stops short of rd1's far head as
    # drawn with w and l swapped, which reaches x 199.7.
    paint_box m2 [expr {$left - 1.0}] 247.0 [expr {$left + 1.7}] 287.0
    ground_plane [expr {$left + 1.7}] 247.0 [expr {$left + 5.5}] 287.0 1 2
    ground_plane [expr {$left + 5.5}] 247.0 [expr {$left + 13.6}] 287.0 1 5

    # vs1 from the pin down and left on topmetal2
    set pin_left [expr {187.7 + $stage2_shift}]
    pin vs1 $pin_left 290 [expr {$pin_left + 10.0}] 300
    via_stack [expr {$pin_left + 1.3}] 296.6 [expr {$pin_left + 4.3}] 299.6 4 7
    paint_box m7 $pin_left 281.0 [expr {$pin_left + 6.0}] 290
    paint_box m7 [expr {$left + 0.2}] 281.0 [expr {$pin_left + 6.0}] 287.0
    via_stack [expr {$left + 0.2}] 281.0 [expr {$left + 6.2}] [expr {$top - 0.2}] 6 7
    set drop [expr {290 - (281.0 + 287.0) / 2.0}]
    set along [expr {($pin_left + 3.0) - ($left + 3.2)}]
    report_route vs1 [expr {$drop + $along}] [expr {[metal_z 7] - [metal_z 6]}] {in coil xlc1}
    report_route cs1_return [plane_gap $plate $le_plate] [expr {[metal_z 5] - [metal_z 2]}] {at cap vs1 gnd}

    # rs1 from the rail, partly under cs1, both heads stacked at its left end
    set x [expr {160.5 + $stage2_shift}]
    device rs1 rppd $x 243.65 0 {*}$rs1 {*}$res
    via_stack [expr {$x - 9.5}] 244.45 [expr {$x - 7.5}] 246.45 1 6
    paint_box m6 [expr {$x - 9.5}] 244.45 [expr {$left + 1.0}] 246.45
    via_stack [expr {$x - 9.5}] 241.05 [expr {$x - 7.5}] 242.85 1 3
    paint_box m3 [expr {$x - 9.5}] 234.0 [expr {$x - 7.5}] 242.85
}

# region b: stage 2 with q6's group

proc draw_stage2 {} {
    global row_x row_y
    set y0 $row_y
    set x6 $row_x(q6)
    set x3 $row_x(q3)
    set x4 $row_x(q4)
    set z2 [metal_z 2]
    set z5 [metal_z 5]
    set z6 [metal_z 6]
    set z7 [metal_z 7]

    set res {bar 0 guard 0 vias 0}

    # sizes of the cascode-base parts, one device a line
    set cd2 {w 16 l 16}
    set rd2 {w 20 l 1.5}

    # cascode row: q6 and q3 base up, q4 collector up
    place q6 npn13g2_nx2 $x6 $y0 v
    place q3 npn13g2_nx8 $x3 $y0 v
    place q4 npn13g2_nx8 $x4 $y0 0

    # substrate taps between the hbts, on q4's right and a bar under q6 and q3
    tap 163.175 287.0 163.975 295.5
    tap 173.725 287.0 174.525 295.0
    tap 163.175 287.0 194.3 287.8
    tap 217.525 288.5 218.325 295.5

    # ground: the bar with the emitters of q6 and q3 on it, down to the bus
    # on both sides
    via_stack 161.0 287.0 194.3 287.8 1 2
    paint_box m2 [expr {$x6 - 0.925}] 287.0 [expr {$x6 + 2.775}] [expr {$y0 - 0.77}]
    paint_box m2 [expr {$x3 - 0.925}] 287.0 [expr {$x3 + 13.875}] [expr {$y0 - 0.77}]
    paint_box m2 161.0 230.0 162.8 287.8
    via_stack 217.525 230.0 220.0 288.5 1 2

    # b3: q3's base widened, a narrow stack at its left end and the plate
    # above it centred on the strip, under the b3 pin
    paint_box m1 [expr {$x3 - 0.975}] [expr {$y0 + 1.02}] [expr {$x3 + 13.925}] [expr {$y0 + 2.4}]
    via_stack [expr {$x3 - 0.975}] [expr {$y0 + 1.03}] [expr {$x3 + 1.0}] [expr {$y0 + 1.45}] 1 3
    via_stack [expr {$x3 - 0.975}] [expr {$y0 + 0.19}] [expr {$x3 + 1.0}] [expr {$y0 + 2.09}] 3 7
    pin b3 [expr {$x3 - 2.775}] 290 [expr {$x3 + 7.225}] 300
    report_route b3_to_q3_base [expr {($y0 + 1.24) - ($y0 + 1.14)}] $z7 {in coil xlm}

    # rb2 from vb2
    device rb2 rhigh [expr {$x3 + 11.0}] 297.1 0 w 1 l 1.6 {*}$res
    paint_box m1 [expr {$x3 + 10.52}] 294.0 [expr {$x3 + 11.48}] 296.205
    via_stack [expr {$x3 + 10.4}] 297.85 [expr {$x3 + 11.6}] 298.85 1 3

    # c3
    cascode_link $x3 $x4 $y0
    set rise [expr {($y0 + 0.05) - ($y0 - 1.24)}]
    report_route c3 [expr {($x4 - 0.925) - ($x3 + 13.875) + $rise}] $z2 {at xs2_xq4 e}

    # c4: a narrow stack on the left end of q4's collector, its plate under the pin
    via_stack [expr {$x4 - 0.925}] [expr {$y0 + 1.02}] [expr {$x4 + 3.3}] [expr {$y0 + 1.46}] 1 3
    via_stack [expr {$x4 - 0.925}] [expr {$y0 + 0.29}] [expr {$x4 + 3.3}] [expr {$y0 + 2.19}] 3 7
    pin c4 [expr {$x4 - 0.925}] 290 [expr {$x4 + 9.075}] 300
    report_route c4_to_pin 0 $z7 {in coil xlc2}

    # cout over the strip's right end with its bottom plate straight on it,
    # the rfout pin over its top plate
    set cout_x [expr {$x4 + 13.215}]
    device cout cap_cmim $cout_x 293.3 0 w 7.12 l 7.12 guard 0
    via_stack [expr {$x4 + 9.1}] [expr {$y0 + 1.02}] [expr {$x4 + 13.875}] [expr {$y0 + 1.46}] 1 5
    via_stack [expr {$x4 + 11.075}] 290.5 [expr {$cout_x + 3.1}] 296.4 6 7
    pin rfout [expr {$x4 + 11.075}] 290 [expr {$x4 + 21.075}] 300
    report_route c4_to_cout 0 $z5 {part of c4_to_rfout}
    report_route cout_to_rfout 0 [expr {$z7 - $z6}] {part of c4_to_rfout}
    report_route c4_to_rfout 0 [expr {$z5 + $z7 - $z6}] {at cap rfout c4}

    # cas2: rd2 and its feed, cd2 over q3 with its bottom plate on q3's
    # emitter beside the b3 stack and on the bar under it
    lassign [damping rd2 $rd2 [expr {$x4 - 0.975}] $y0 left left] xa xb cap_right column_left column_right
    set cd2_top [expr {$y0 - 1.25}]
    device cd2 cap_cmim [expr {$cap_right - 8.0}] [expr {$cd2_top - 8.0}] 0 {*}$cd2 guard 0
    via_stack [expr {$x3 + 1.275}] [expr {$y0 - 0.77}] [expr {$x3 + 13.875}] [expr {$y0 + 0.785}] 2 5
    via_stack [expr {$x3 - 0.7}] 287.0 [expr {$x3 + 15.5}] 287.8 2 5

    # stage 2's ground plane under cd2, tied to its plate and the bar, and
    # on metal2 to metal4 under rd2's foot over to the plane under cs2
    ground_plane [expr {$cap_right - 16.5}] 268.5 [expr {$column_left - 0.65}] 287.0 1 5
    foreach metal {2 3 4} {
        paint_box metal$metal [expr {$column_left - 1.25}] 268.5 [expr {$xa + 1.3}] 273.8
    }

    set top [expr {(($x4 - 0.975) - $xa) + ($xa - $xb) + ($xb - $cap_right)}]
    set bottom [expr {($y0 - 0.77) - $cd2_top}]
    report_route cd2_loop_top $top $z6 {part of cd2_loop}
    report_route cd2_loop_bottom $bottom [expr {$z5 - $z2}] {part of cd2_loop}
    report_route cd2_loop [expr {$top + $bottom}] [expr {$z6 + $z5 - $z2}] {at cap xs2_casd2 gnd}

    # divider rt2 and rl2 onto qd2
    divider 2 54.35 {w 0.5 l 4.84} {w 0.5 l 20.2} $column_right

    # vb2 up beside q6 to the top edge, from the end of its metal4 hand-off
    via_stack 164.2 248.0 165.8 251.0 3 4
    paint_box m3 164.2 248.0 165.2 299.6
    paint_box m3 164.2 297.4 [expr {$x3 + 11.6}] 299.6

    # q6's collector onto vb2
    paint_box m1 164.2 [expr {$y0 - 2.9}] [expr {$x6 + 2.775}] [expr {$y0 - 1.02}]
    via_stack 164.2 [expr {$y0 - 2.9}] 165.8 [expr {$y0 - 1.02}] 1 3

    # rb6a to rb6d in series from vb2 to the base bus of q6
    foreach {name x} {rb6a 166.075 rb6b 168.275 rb6c 170.475 rb6d 172.675} {
        device $name rhigh $x 297.1 0 w 1 l 1.6 {*}$res
    }
    via_stack 165.375 295.65 166.575 296.25 1 3
    paint_box m3 164.2 295.65 166.575 296.25
    paint_box m1 165.595 297.995 168.755 298.285
    paint_box m1 167.795 295.915 170.955 296.205
    paint_box m1 169.995 297.995 173.155 298.285
    paint_box m1 [expr {$x6 - 0.975}] [expr {$y0 + 1.02}] 173.155 295.0
    paint_box m1 172.195 294.9 173.155 296.205

    # vs2: cs2 under q4 and cout, its bottom plate over rd2's column onto
    # cd2's and the ground column, fed from the pin at the corner nearest
    # q3; rs2 below it from the rail, rsh2 above q4 from c4
    set cs2_left 197.4
    set cs2_top 285.0
    device cs2 cap_cmim [expr {$cs2_left + 15.0}] [expr {$cs2_top - 15.0}] 0 w 30 l 30 guard 0
    set plate [list [expr {$cs2_left - 0.6}] [expr {$cs2_top - 30.6}] [expr {$cs2_left + 30.6}] [expr {$cs2_top + 0.6}]]
    paint_box m5 [expr {$cs2_left - 1.4}] [expr {$cs2_top - 0.5}] [expr {$cs2_left - 0.4}] 290.4
    paint_box m5 193.4 289.6 [expr {$cs2_left - 0.4}] 290.4
    ground_plane [expr {$xa + 0.72}] [expr {$cs2_top - 30.0}] 217.525 [expr {$cs2_top + 0.5}] 1 5
    ground_plane 220.0 [expr {$cs2_top - 30.0}] 226.4 [expr {$cs2_top + 0.5}] 1 5
    via_stack 217.525 262.0 220.0 266.0 1 5
    paint_box m5 217.525 262.0 222.0 266.0

    via_stack 224.0 290.2 233.4 294.6 6 7
    pin vs2 223.7 290 233.7 300
    paint_box m7 223.7 282.0 229.7 290
    paint_box m7 [expr {$cs2_left + 0.2}] 282.0 229.7 287.5
    via_stack [expr {$cs2_left + 0.2}] 282.0 [expr {$cs2_left + 6.2}] [expr {$cs2_top - 0.2}] 6 7
    set drop [expr {290 - (282.0 + 287.5) / 2.0}]
    set along [expr {226.7 - ($cs2_left + 3.2)}]
    report_route vs2 [expr {$drop + $along}] [expr {$z7 - $z6}] {in coil xlc2}
    set emitter [list [expr {$x3 - 0.925}] [expr {$y0 - 0.77}] [expr {$x3 + 13.875}] [expr {$y0 + 0.785}]]
    report_route cs2_return [plane_gap $plate $emitter] [expr {$z5 - $z2}] {at cap vs2 gnd}

    device rs2 rppd 237.0 258.0 0 w 20 l 1.27 {*}$res
    via_stack 240.0 258.7 242.0 264.1 1 6
    paint_box m6 [expr {$cs2_left + 29.0}] 262.0 242.0 264.1
    via_stack 228.0 255.5 230.0 257.2 1 3
    paint_box m3 228.0 234.0 230.0 257.2
    device rsh2 rppd 216.0 297.6 90 w 1 l 0.5 {*}$res
    paint_box m1 214.3 [expr {$y0 + 1.02}] 215.59 298.08
    paint_box m1 216.61 297.12 220.8 298.08
    via_stack 218.9 296.5 220.8 299.0 1 6
    paint_box m6 218.9 290.0 224.0 299.0
    set strip [expr {(298.08 - ($y0 + 1.02)) + (220.8 - 216.61) + (224.0 - 218.9)}]
    report_route rsh2_strip $strip [metal_z 7] {at res vs2 c4}
}

# hand-offs from the bias to both stages, not moved with stage 2

proc draw_handoffs {} {
    global stage2_shift vcc_rail

    # vcc: trunk from the bias's hand-off box up to the rail under both stages
    set vcc_rail {234.0 237.0}
    lassign $vcc_rail bottom top
    paint_box m3 156.0 136.0 162.0 $top
    paint_box m3 120.9 $bottom [expr {230.0 + $stage2_shift}] $top

    # vb2: up on metal4 from its hand-off box and across to the riser beside q6
    via_stack 194.0 136.0 200.0 142.0 3 4
    paint_box m4 195.0 136.0 198.0 251.0
    paint_box m4 195.0 248.0 [expr {165.8 + $stage2_shift}] 251.0
}

# region c: bias, strap g2

proc bias_wire {name layer width args} {
    upvar #0 bias_route route
    set half [expr {$width / 2.0}]
    for {set i 0} {$i + 3 < [llength $args]} {incr i 2} {
        lassign [lrange $args $i [expr {$i + 3}]] x1 y1 x2 y2
        paint_box $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
        set length [expr {abs($x2 - $x1) + abs($y2 - $y1)}]
        if {[dict exists $route $name]} {
            set length [expr {$length + [dict get $route $name]}]
        }
        dict set route $name $length
    }
}

# instance with its lower left corner at x y
proc bias_place {name cell x y} {
    select clear
    box 0 0 0 0
    getcell $cell child ll parent ${x}um ${y}um
    identify $name
    select clear
}

# single finger with its gate contacted below the diffusion
proc bias_switch {kind xs y0 w l} {
    if {$kind eq "pmos"} {
        lassign {hvpdiff hvpdc hvpfet} diff contact gate
    } else {
        lassign {hvndiff hvndc hvnfet} diff contact gate
    }
    set xd [expr {$xs + $l + 0.38}]
    set xg [expr {$xs + 0.19 + $l / 2.0}]
    paint_box $diff [expr {$xs - 0.15}] $y0 [expr {$xd + 0.15}] [expr {$y0 + $w}]
    foreach x [list $xs $xd] {
        paint_box m1 [expr {$x - 0.13}] [expr {$y0 + 0.02}] [expr {$x + 0.13}] [expr {$y0 + $w - 0.02}]
        paint_box $contact [expr {$x - 0.08}] [expr {$y0 + 0.07}] [expr {$x + 0.08}] [expr {$y0 + $w - 0.07}]
    }
    paint_box poly [expr {$xg - $l / 2.0}] [expr {$y0 + $w}] [expr {$xg + $l / 2.0}] [expr {$y0 + $w + 0.3}]
    paint_box poly [expr {$xg - $l / 2.0}] [expr {$y0 - 0.95}] [expr {$xg + $l / 2.0}] $y0
    paint_box $gate [expr {$xg - $l / 2.0}] $y0 [expr {$xg + $l / 2.0}] [expr {$y0 + $w}]
    paint_box m1 [expr {$xg - 0.18}] [expr {$y0 - 0.85}] [expr {$xg + 0.18}] [expr {$y0 - 0.55}]
    paint_box pc [expr {$xg - 0.08}] [expr {$y0 - 0.78}] [expr {$xg + 0.08}] [expr {$y0 - 0.62}]
    return [list $xs $xg $xd]
}

proc draw_bias {} {
    global vcc_rail
    upvar #0 bias_route route
    set route {}

    # finger sizes, one line a device
    set mos {
        mp0   {w 5.0 l 1.0 drain iref gate iref}
        mp1   {w 5.0 l 1.0 drain vb1 gate pg}
        mp2   {w 5.0 l 1.0 drain vb2 gate pg}
        dummy {w 5.0 l 1.0 drain vcc gate vcc}
    }
    set mp3 {w 2.0 l 0.45}
    set mn0 {w 2.0 l 0.45}
    set cb1 [device_cell cap_cmim w 20 l 20 doports 0]
    set cb2 [device_cell cap_cmim w 20 l 20 doports 0]
    set cpg [device_cell cap_cmim w 10 l 10 doports 0]
    set cdec [device_cell cap_cmim w 60 l 60 doports 0]
    set rk1 [device_cell rhigh w 0.5 l 60 bar 0 guard 0 doports 0]
    set rk2 [device_cell rhigh w 0.5 l 60 bar 0 guard 0 doports 0]
    set rpd [device_cell rhigh w 0.5 l 60 bar 0 guard 0 doports 0]

    # mirror row, islands left to right, each opening on a source (S) or a drain (D)
    # mp2 has an odd finger count, so its odd finger sits on the row's axis between
    # mp0's two fingers and every device stays mirrored about that axis
    set row {
        {S dummy 1 mp1 12 mp2 13}
        {D mp0 1}
        {S mp2 1}
        {S mp0 1}
        {D mp2 13 mp1 12 dummy 1}
    }
    set xc 224.0
    set y0 84.0

    # every island runs on past its end contacts, so that the single fingers
    # of mp0 and mp2 see less trench stress than bare ends would give them
    set reach 1.5

    # strips and fingers
    set strips {}
    set fingers {}
    set x 0.0
    set island 0
    foreach spec $row {
        if {$island > 0} {set x [expr {$x + 1.38 + 2 * $reach}]}
        if {[lindex $spec 0] eq "S"} {
            set net vcc
        } else {
            set net [dict get $mos [lindex $spec 1] drain]
        }
        lappend strips [list $x $net]
        foreach {device count} [lrange $spec 1 end] {
            set size [dict get $mos $device]
            if {$net eq "vcc"} {
                set drain 0
            } elseif {$net eq [dict get $size drain]} {
                set drain 1
            } else {
                error "bias row: $device cannot share the $net strip"
            }
            set l [dict get $size l]
            for {set i 0} {$i < $count} {incr i} {
                set left [expr {[llength $strips] - 1}]
                lappend fingers [list [expr {$x + 0.19 + $l / 2.0}] $l [dict get $size w] \
                    $device [dict get $size gate] $island $left [expr {$left + 1}]]
                set x [expr {$x + $l + 0.38}]
                set drain [expr {!$drain}]
                set net [expr {$drain ? [dict get $size drain] : "vcc"}]
                lappend strips [list $x $net]
            }
        }
        incr island
    }
    set shift [expr {$xc - $x / 2.0}]
    set strips [lmap s $strips {lreplace $s 0 0 [expr {[lindex $s 0] + $shift}]}]
    set fingers [lmap f $fingers {lreplace $f 0 0 [expr {[lindex $f 0] + $shift}]}]
    set xleft [lindex $strips 0 0]
    set xright [lindex $strips end 0]

    set wmax 0.0
    foreach f $fingers {set wmax [expr {max($wmax, [lindex $f 2])}]}
    set ybar [expr {$y0 + $wmax + 0.35}]
    set ypg [expr {$ybar + 0.53}]
    set yvcc [expr {$ybar + 1.45}]
    set ytap [expr {$ybar + 3.95}]
    set bus {iref {1.6 0.6} vb2 {3.0 2.0} vb1 {4.4 3.4}}

    # diffusion and gates
    set height [lrepeat [llength $strips] 1e9]
    foreach f $fingers {
        lassign $f xg l w device gnet island left right
        set x1 [expr {[lindex $strips $left 0] - 0.15}]
        set x2 [expr {[lindex $strips $right 0] + 0.15}]
        if {[lsearch -exact -index 7 $fingers $left] < 0} {set x1 [expr {$x1 - $reach}]}
        if {[lsearch -exact -index 6 $fingers $right] < 0} {set x2 [expr {$x2 + $reach}]}
        paint_box hvpdiff $x1 $y0 $x2 [expr {$y0 + $w}]
        paint_box poly [expr {$xg - $l / 2.0}] [expr {$y0 - 0.3}] [expr {$xg + $l / 2.0}] $y0
        paint_box poly [expr {$xg - $l / 2.0}] [expr {$y0 + $w}] [expr {$xg + $l / 2.0}] $ybar
        paint_box hvpfet [expr {$xg - $l / 2.0}] $y0 [expr {$xg + $l / 2.0}] [expr {$y0 + $w}]
        foreach j [list $left $right] {
            lset height $j [expr {min([lindex $height $j], $w)}]
        }
    }

    # gate bars, one a run of equal gates
    set run {}
    foreach f [concat $fingers {{0 0 0 end none -1 0 0}}] {
        if {$run ne "" && ([lindex $f 4] ne [lindex $run end 4] || [lindex $f 5] != [lindex $run end 5])} {
            set a [lindex $run 0]
            set b [lindex $run end]
            paint_box poly [expr {[lindex $a 0] - [lindex $a 1] / 2.0}] $ybar \
                [expr {[lindex $b 0] + [lindex $b 1] / 2.0}] [expr {$ybar + 0.5}]
            set run {}
        }
        lappend run $f
    }

    # source and drain strips
    set span {}
    foreach s $strips h $height {
        lassign $s xs net
        if {$net eq "vcc"} {
            set top $yvcc
            set bottom [expr {$y0 + 0.02}]
        } else {
            set top [expr {$y0 + $h - 0.02}]
            set bottom [expr {$y0 - [lindex [dict get $bus $net] 0]}]
            dict lappend span $net $xs
        }
        if {$net eq "iref"} {set top [expr {$ybar + 0.48}]}
        paint_box m1 [expr {$xs - 0.13}] $bottom [expr {$xs + 0.13}] $top
        paint_box hvpdc [expr {$xs - 0.08}] [expr {$y0 + 0.07}] [expr {$xs + 0.08}] [expr {$y0 + $h - 0.07}]
    }

    # gate contacts
    foreach f $fingers {
        lassign $f xg l w device gnet
        switch $gnet {
            pg {
                paint_box m1 [expr {$xg - 0.18}] [expr {$ybar + 0.12}] [expr {$xg + 0.18}] [expr {$ybar + 0.98}]
                paint_box m2 [expr {$xg - 0.18}] [expr {$ybar + 0.6}] [expr {$xg + 0.18}] [expr {$ybar + 0.96}]
                paint_box via1 [expr {$xg - 0.13}] [expr {$ybar + 0.65}] [expr {$xg + 0.13}] [expr {$ybar + 0.91}]
            }
            vcc {
                paint_box m1 [expr {$xg - 0.18}] [expr {$ybar + 0.12}] [expr {$xg + 0.18}] $yvcc
            }
            iref {
                set xd {}
                foreach s $strips {
                    if {[lindex $s 1] eq "iref" && abs([lindex $s 0] - $xg) < $l} {set xd [lindex $s 0]}
                }
                paint_box m1 [expr {min($xd - 0.13, $xg - 0.18)}] [expr {$ybar + 0.12}] \
                    [expr {max($xd + 0.13, $xg + 0.18)}] [expr {$ybar + 0.48}]
            }
        }
        paint_box pc [expr {$xg - 0.08}] [expr {$ybar + 0.17}] [expr {$xg + 0.08}] [expr {$ybar + 0.33}]
    }

    # drain buses
    set xbus [dict create iref {} vb2 194.0 vb1 176.0]
    dict for {net xs} $span {
        lassign [dict get $bus $net] low high
        set x1 [expr {min([tcl::mathfunc::min {*}$xs] - 0.3, [tcl::mathfunc::min {*}[concat $xs [dict get $xbus $net]]])}]
        set x2 [expr {[tcl::mathfunc::max {*}$xs] + 0.3}]
        paint_box m2 $x1 [expr {$y0 - $low}] $x2 [expr {$y0 - $high}]
        foreach x $xs {
            paint_box via1 [expr {$x - 0.1}] [expr {$y0 - $low + 0.15}] [expr {$x + 0.1}] [expr {$y0 - $high - 0.15}]
        }
    }

    # en switches, mp3 in the row's well and mn0 beside it
    lassign [bias_switch pmos [expr {$xright + 1.38 + $reach}] $y0 [dict get $mp3 w] [dict get $mp3 l]] x3s x3g x3d
    lassign [bias_switch nmos [expr {$x3d + 3.5}] $y0 [dict get $mn0 w] [dict get $mn0 l]] x0s x0g x0d
    paint_box m1 [expr {$x3s - 0.13}] $y0 [expr {$x3s + 0.13}] $yvcc
    foreach x [list $x3d $x0s] {
        paint_box m1 [expr {$x - 0.13}] [expr {$y0 + 1.0}] [expr {$x + 0.13}] [expr {$ybar + 0.98}]
        paint_box m2 [expr {$x - 0.13}] [expr {$ybar + 0.6}] [expr {$x + 0.13}] [expr {$ybar + 0.96}]
        paint_box via1 [expr {$x - 0.1}] [expr {$ybar + 0.65}] [expr {$x + 0.1}] [expr {$ybar + 0.91}]
    }
    paint_box m2 [expr {$xleft + 1.0}] $ypg [expr {$x0s + 0.3}] [expr {$ypg + 0.5}]

    # row supply, well and well tap
    set xwell [expr {$x3d + 0.15 + 0.62}]
    paint_box nwell [expr {$xleft - 0.77 - $reach}] [expr {$y0 - 0.62}] $xwell [expr {$ytap + 1.5}]
    paint_box m1 [expr {$xleft - 0.15}] $yvcc [expr {$x3d + 0.15}] [expr {$ytap + 0.8}]
    via_stack [expr {$xleft - 0.15}] $yvcc [expr {$x3s + 0.5}] [expr {$ytap - 0.1}] 1 2
    paint_box m2 [expr {$xleft - 0.15}] $yvcc [expr {$x3s + 0.5}] [expr {$ytap + 0.8}]
    paint_box hvnsd [expr {$xleft - 0.15}] $ytap [expr {$x3d + 0.15}] [expr {$ytap + 0.8}]
    paint_box hvnsc [expr {$xleft + 0.1}] [expr {$ytap + 0.32}] [expr {$x3d - 0.1}] [expr {$ytap + 0.48}]

    # mn0 substrate tap and its ground
    set xt [expr {$x0d + 1.2}]
    paint_box hvpsd $xt [expr {$y0 - 0.5}] [expr {$xt + 0.8}] [expr {$y0 + 2.5}]
    paint_box m1 $xt [expr {$y0 - 0.5}] [expr {$xt + 0.8}] [expr {$y0 + 2.5}]
    paint_box hvpsc [expr {$xt + 0.32}] [expr {$y0 - 0.25}] [expr {$xt + 0.48}] [expr {$y0 + 2.25}]
    paint_box m1 $xt [expr {$y0 + 0.5}] 287.0 [expr {$y0 + 1.5}]

    # en to both gates, iref from mn0
    set xen [expr {($x3g + $x0g) / 2.0}]
    paint_box m1 $x3g [expr {$y0 - 0.85}] $x0g [expr {$y0 - 0.55}]
    paint_box m1 [expr {$xen - 1.0}] [expr {$y0 - 1.2}] [expr {$xen + 1.0}] [expr {$y0 - 0.55}]
    via_stack [expr {$xen - 1.0}] [expr {$y0 - 3.0}] [expr {$xen + 1.0}] [expr {$y0 - 1.0}] 1 3
    bias_wire en_pin m3 2.0 $xen [expr {$y0 - 2.0}] $xen 5.0
    paint_box m2 [expr {$x0d - 0.13}] [expr {$y0 + 0.45}] [expr {$x0d + 0.13}] [expr {$y0 + 1.55}]
    paint_box via1 [expr {$x0d - 0.1}] [expr {$y0 + 0.5}] [expr {$x0d + 0.1}] [expr {$y0 + 1.5}]
    set xi [expr {$xt + 2.5}]
    bias_wire iref_mn0 m2 0.8 $x0d [expr {$y0 + 1.0}] $xi [expr {$y0 + 1.0}] $xi [expr {$y0 - 6.0}] 224.0 [expr {$y0 - 6.0}]
    bias_wire iref_pin m3 4.0 224.0 [expr {$y0 - 2.4}] 224.0 5.0
    paint_box via2 222.5 [expr {$y0 - 1.5}] 225.5 [expr {$y0 - 0.7}]
    paint_box via2 222.5 [expr {$y0 - 6.3}] 225.5 [expr {$y0 - 5.7}]

    # rpd beside the en wire, from en to the bottom strip
    bias_place rpd $rpd 268.0 12.6
    paint_box m2 268.0 72.6 [expr {$xen + 1.0}] 74.0
    via_stack [expr {$xen - 1.0}] 72.6 [expr {$xen + 1.0}] 74.0 2 3
    paint_box m2 268.0 6.0 268.9 13.2

    # vb2 riser to stage 2, with rk2 below and cb2 above the row
    bias_wire vb2_stage2 m3 6.0 197.0 [expr {$y0 - 12.0}] 197.0 139.0
    paint_box via2 194.5 [expr {$y0 - 2.85}] 199.5 [expr {$y0 - 2.15}]
    bias_place cb2 $cb2 205.4 99.4
    paint_box m6 194.0 106.0 206.5 112.0
    via_stack 194.0 106.0 200.0 112.0 3 6
    paint_box m5 208.0 120.0 224.0 126.0
    via_stack 208.0 121.0 224.0 126.0 2 5

    bias_place rk2 $rk2 196.75 12.6
    paint_box m2 194.0 72.6 200.0 74.0
    paint_box via2 194.5 72.9 199.5 73.7
    bias_wire rk2_vcc m2 2.0 159.0 12.0 197.5 12.0

    # cpg between pg and vcc
    bias_place cpg $cpg 233.4 103.4
    paint_box m5 236.0 [expr {$yvcc + 0.2}] 242.0 104.0
    via_stack 236.0 [expr {$yvcc + 0.2}] 242.0 [expr {$yvcc + 1.8}] 2 5
    paint_box m6 243.0 106.0 252.0 112.0
    via_stack 246.0 106.0 252.0 112.0 3 6
    bias_wire cpg_pg m3 4.0 249.0 109.0 249.0 [expr {$ypg + 2.0}]
    paint_box via2 247.5 [expr {$ypg + 0.1}] 250.5 [expr {$ypg + 0.4}]

    # supply spine from the vcc pin over cdec
    set cdec_bottom 15.4
    bias_place cdec $cdec 123.4 $cdec_bottom
    bias_wire vcc_spine m7 10.0 159.0 5.0 159.0 117.0
    set spine_top 74.0
    paint_box via6 154.0 20.0 164.0 $spine_top
    via_stack 154.0 8.0 164.0 14.0 2 7
    via_stack 154.0 83.0 164.0 93.0 2 7
    via_stack 154.0 112.0 164.0 122.0 3 7
    bias_wire vcc_stage2 m3 10.0 159.0 117.0 159.0 141.0

    # the row is fed at its centre only, so that both halves of every mirror
    # see the same drop along the supply bar
    set yfeed [expr {($yvcc + $ytap + 0.8) / 2.0}]
    bias_wire vcc_row m4 3.3 164.0 $yfeed $xc $yfeed
    via_stack [expr {$xc - 3.0}] $yvcc [expr {$xc + 3.0}] [expr {$ytap + 0.8}] 2 4

    # vb1 from the row to cb1, rk1 and stage 1
    via_stack 176.0 79.0 180.0 81.0 2 4
    bias_wire vb1_stage1 m4 2.0 179.0 80.0 80.0 80.0 80.0 20.5
    bias_place cb1 $cb1 85.4 29.4
    paint_box m6 70.0 40.0 86.5 46.0
    via_stack 70.0 40.0 76.0 46.0 3 6
    paint_box m4 70.0 40.0 82.0 46.0

    bias_place rk1 $rk1 111.75 20.5
    bias_wire rk1_vb1 m2 1.0 112.0 20.7 80.0 20.7
    via_stack 78.0 19.7 82.0 21.7 2 4
    paint_box m2 111.8 80.9 112.2 84.0
    via_stack 110.0 83.0 114.0 91.0 2 7
    bias_wire vcc_rk1 m7 10.0 159.0 87.0 112.0 87.0

    # hand-off boxes
    paint_box m3 154.0 136.0 164.0 146.0
    paint_box m3 194.0 136.0 200.0 142.0

    # ground strap G2, bottom strip, right column and plate ties
    via_stack 68.0 126.0 291.0 134.0 1 2
    set strip {1.0 7.0}
    via_stack 60.0 [lindex $strip 0] 291.0 [lindex $strip 1] 1 2
    via_stack 285.0 1.0 291.0 126.0 1 2
    paint_box psd 70.0 3.6 282.0 4.4
    paint_box psc 70.3 3.92 281.7 4.08
    paint_box m5 90.0 1.0 102.0 30.0
    via_stack 90.0 1.0 102.0 7.0 2 5
    set tab 126.0
    paint_box m5 $tab 1.0 150.0 16.0
    via_stack $tab 1.0 150.0 7.0 2 5
    paint_box m5 168.0 1.0 182.0 16.0
    via_stack 168.0 1.0 182.0 7.0 2 5

    # pins
    set gnd_right 102.0
    via_stack 92.0 1.0 $gnd_right 9.0 1 7
    pin gnd 92.0 0.0 $gnd_right 10.0
    pin vcc 154.0 0.0 164.0 10.0
    via_stack 219.0 1.0 229.0 9.0 3 7
    pin iref 219.0 0.0 229.0 10.0
    via_stack [expr {$xen - 5.0}] 1.0 [expr {$xen + 5.0}] 9.0 3 7
    pin en [expr {$xen - 5.0}] 0.0 [expr {$xen + 5.0}] 10.0

    # the spine and vcc_stage2 carry cdec's loop, logged whole below; the
    # rest of the bias wires carry no signal
    dict for {name length} $route {
        if {$name in {vcc_spine vcc_stage2}} {
            report_route $name $length 0 {part of cdec_loop}
        } else {
            report_route $name $length 0 dc
        }
    }

    # cdec's loop: from the stages' supply rail down the trunk and the spine
    # to its top plate, and from its bottom plate along the bottom strip to
    # the gnd pin
    set supply [expr {([lindex $vcc_rail 0] + [lindex $vcc_rail 1]) / 2.0 - $spine_top}]
    set supply_vias [expr {2 * [metal_z 7] - [metal_z 3] - [metal_z 6]}]
    set ground [expr {($cdec_bottom - ([lindex $strip 0] + [lindex $strip 1]) / 2.0) + ($tab - $gnd_right)}]
    set ground_vias [expr {[metal_z 5] + [metal_z 7] - 2 * [metal_z 2]}]
    report_route cdec_loop_supply $supply $supply_vias {part of cdec_loop}
    report_route cdec_loop_ground $ground $ground_vias {part of cdec_loop}
    report_route cdec_loop [expr {$supply + $ground}] [expr {$supply_vias + $ground_vias}] {at cap vcc gnd}
}

# region d: the gain switch, in the free middle of the core between strap g2
# and stage 1's bus

# single fingers of the bias switch side by side on shared strips, given as
# pairs of size and finger count; returns the strips' x and the gates' x
proc fingers {kind xs y0 args} {
    set strips [list $xs]
    set gates {}
    foreach {size count} $args {
        for {set i 0} {$i < $count} {incr i} {
            lassign [bias_switch $kind $xs $y0 [dict get $size w] [dict get $size l]] source xg xs
            lappend strips $xs
            lappend gates $xg
        }
    }
    return [list $strips $gates]
}

# metal1 from a strip or a gate pad at x, ending at y, to a bus from y1 to y2
proc tie {x y y1 y2} {
    paint_box m1 [expr {$x - 0.13}] [expr {min($y, $y1)}] [expr {$x + 0.13}] [expr {max($y, $y2)}]
    via_stack [expr {$x - 0.18}] $y1 [expr {$x + 0.18}] $y2 1 2
}

proc draw_gain {} {
    global casbd le_plate
    set res {bar 0 guard 0 vias 0}

    # sizes, one device a line; mpl and mph are four fingers each
    set mpl {w 5.0 l 0.45}
    set mph {w 5.0 l 0.45}
    set mql {w 0.5 l 1.0}
    set mqh {w 0.5 l 1.0}
    set mpa {w 2.0 l 0.45}
    set mpb {w 2.0 l 0.45}
    set mna {w 1.0 l 0.45}
    set mnb {w 1.0 l 0.45}
    set rtg {w 2 l 4.84}
    set rlg {w 2 l 20.2}
    set crail {w 30 l 30}
    set rpu [device_cell rhigh w 0.5 l 60 bar 0 guard 0 doports 0]

    # pmos islands in one well: mpl and mph on shared rail strips, then mql
    # and mqh, then mpa and mpb; mna and mnb beside the well
    set y0 206.0
    lassign [fingers pmos 138.0 $y0 $mpl 4 $mph 4] drivers driver_gates
    lassign [fingers pmos 146.05 $y0 $mql 1 $mqh 1] parks park_gates
    lassign [fingers pmos 150.25 $y0 $mpa 1 $mpb 1] pmos pmos_gates
    lassign [fingers nmos 155.4 $y0 $mna 1 $mnb 1] nmos nmos_gates

    # strips up to the buses above the well's fingers: rail, casbd_lg and
    # casbd_hg; gain_b and gain_t from both inverters
    set top [expr {$y0 + 4.9}]
    foreach i {0 2 4 6 8} {tie [lindex $drivers $i] $top 211.4 212.0}
    foreach i {1 3} {tie [lindex $drivers $i] $top 212.4 213.0}
    foreach i {5 7} {tie [lindex $drivers $i] $top 213.4 214.0}
    tie [lindex $parks 0] [expr {$y0 + 0.4}] 212.4 213.0
    tie [lindex $parks 2] [expr {$y0 + 0.4}] 213.4 214.0
    tie [lindex $pmos 0] [expr {$y0 + 1.9}] 211.4 212.0
    tie [lindex $pmos 2] [expr {$y0 + 1.9}] 212.4 213.0
    tie [lindex $nmos 0] [expr {$y0 + 0.9}] 211.4 212.0
    tie [lindex $nmos 2] [expr {$y0 + 0.9}] 212.4 213.0
    paint_box m2 134.6 211.4 [expr {[lindex $drivers 8] + 0.18}] 212.0
    paint_box m2 [expr {[lindex $drivers 1] - 0.18}] 212.4 [expr {[lindex $parks 0] + 0.18}] 213.0
    paint_box m2 [expr {[lindex $drivers 5] - 0.18}] 213.4 [expr {[lindex $parks 2] + 0.18}] 214.0
    paint_box m2 [expr {[lindex $pmos 0] - 0.18}] 211.4 [expr {[lindex $nmos 0] + 0.18}] 212.0
    paint_box m2 [expr {[lindex $pmos 2] - 0.18}] 212.4 [expr {[lindex $nmos 2] + 0.18}] 213.0

    # gates down to the buses below: gain_t, gain_b and gain
    set pad [expr {$y0 - 0.55}]
    foreach x [lrange $driver_gates 0 3] {tie $x $pad 205.05 205.45}
    foreach x [lrange $driver_gates 4 7] {tie $x $pad 204.05 204.45}
    tie [lindex $park_gates 0] $pad 204.05 204.45
    tie [lindex $park_gates 1] $pad 205.05 205.45
    tie [lindex $pmos_gates 0] $pad 203.05 203.45
    tie [lindex $pmos_gates 1] $pad 204.05 204.45
    tie [lindex $nmos_gates 0] $pad 203.05 203.45
    tie [lindex $nmos_gates 1] $pad 204.05 204.45
    paint_box m2 [expr {[lindex $driver_gates 0] - 0.18}] 205.05 153.9 205.45
    paint_box m2 [expr {[lindex $driver_gates 4] - 0.18}] 204.05 [expr {[lindex $nmos_gates 1] + 0.18}] 204.45
    paint_box m2 [expr {[lindex $pmos_gates 0] - 0.18}] 203.05 164.5 203.45

    # gain_b and gain_t from the inverter outputs down to the gate buses
    via_stack 152.4 204.05 152.9 204.45 2 3
    paint_box m3 152.4 204.05 152.9 212.0
    via_stack 152.4 211.4 152.9 212.0 2 3
    via_stack 153.4 205.05 153.9 205.45 2 3
    paint_box m3 153.4 205.05 153.9 213.0
    via_stack 153.4 212.4 153.9 213.0 2 3

    # well, its tap and vcc from the trunk; mpa's and mpb's source on the tap
    paint_box nwell 137.2 205.38 152.7 217.1
    paint_box hvnsd 137.85 215.6 152.06 216.4
    paint_box hvnsc 138.1 215.92 151.81 216.08
    paint_box m1 132.1 215.6 152.06 216.4
    set x [lindex $pmos 1]
    paint_box m1 [expr {$x - 0.13}] [expr {$y0 + 1.9}] [expr {$x + 0.13}] 215.6
    via_stack 150.0 215.6 152.0 216.4 1 3
    paint_box m3 150.0 215.6 156.5 216.4

    # nmos source and its substrate tap up to stage 1's bus
    set x [lindex $nmos 1]
    paint_box m1 [expr {$x - 0.13}] [expr {$y0 + 0.9}] [expr {$x + 0.13}] 226.0
    set xt [expr {[lindex $nmos 2] + 1.2}]
    paint_box hvpsd $xt [expr {$y0 - 0.5}] [expr {$xt + 0.8}] [expr {$y0 + 2.5}]
    paint_box m1 $xt [expr {$y0 - 0.5}] [expr {$xt + 0.8}] 226.0
    paint_box hvpsc [expr {$xt + 0.32}] [expr {$y0 - 0.25}] [expr {$xt + 0.48}] [expr {$y0 + 2.25}]

    # rail: rtg from the well tap's vcc, rlg on to park
    device rtg rppd 133.0 195.0 0 {*}$rtg {*}$res
    device rlg rppd 150.0 188.0 0 {*}$rlg {*}$res
    paint_box m1 132.1 197.6 133.9 215.6
    paint_box m1 132.1 191.9 136.6 192.5
    via_stack 134.6 190.6 136.6 193.0 1 2
    paint_box m2 134.6 193.0 135.6 212.0
    paint_box m2 134.6 198.1 151.0 198.7
    via_stack 149.1 198.1 150.9 198.7 1 2

    # crail under cd1 and cdl, its bottom plate joined to theirs, because
    # the drivers' current returns through cdh and cdl to stage 1's ground;
    # its top plate from the drivers' end of the rail on topmetal1
    set left 150.0
    set bottom 236.0
    device crail cap_cmim [expr {$left + 15.0}] [expr {$bottom + 15.0}] 0 {*}$crail guard 0
    set plate [list [expr {$left - 0.6}] [expr {$bottom - 0.6}] [expr {$left + 30.6}] [expr {$bottom + 30.6}]]
    paint_box m5 [expr {$left - 0.4}] [expr {$bottom + 30.0}] [expr {$left + 30.2}] 272.2
    paint_box m5 [expr {$left - 0.4}] [expr {$bottom + 30.0}] 163.2 275.4
    via_stack 134.6 211.4 136.6 213.4 2 6
    paint_box m6 134.6 213.4 136.6 [expr {$bottom + 2.0}]
    paint_box m6 134.6 [expr {$bottom + 0.2}] [expr {$left + 0.6}] [expr {$bottom + 2.0}]
    set rail [expr {[lindex $drivers 0] - 135.6}]
    set strap [expr {(($bottom + 1.1) - 212.4) + (($left + 0.2) - 135.6)}]
    set z2 [metal_z 2]
    set ground [expr {[metal_z 5] - $z2}]
    report_route crail_loop_rail [expr {$rail + $strap}] [expr {[metal_z 6] - $z2}] {part of crail_loop}
    report_route crail_loop_ground [plane_gap $plate $le_plate] $ground {part of crail_loop}
    report_route crail_loop [expr {$rail + $strap + [plane_gap $plate $le_plate]}] \
        [expr {[metal_z 6] - $z2 + $ground}] {at cap xgain_rail gnd}

    # park: the strip between mql and mqh down to rlg's foot and qdg,
    # diode-connected with its emitter and tap on strap g2
    place qdg npn13g2_nx4 151.0 172.0 0
    set x [lindex $parks 1]
    paint_box m1 [expr {$x - 0.13}] 172.9 [expr {$x + 0.13}] [expr {$y0 + 0.1}]
    paint_box m1 [expr {$x - 0.13}] 172.9 149.3 173.46
    paint_box m1 [expr {$x - 0.13}] 177.3 150.98 177.8
    paint_box m1 148.5 170.74 149.3 173.46
    paint_box m1 148.5 170.74 150.1 170.98
    paint_box m1 148.5 173.02 150.1 173.46
    paint_box m2 153.0 134.0 155.0 171.5
    tap 160.5 169.0 161.3 175.5
    paint_box m1 160.5 134.0 161.3 169.0

    # casbd_lg down from rdl's feed column and across above casbd_hg to its
    # drop onto the bus, casbd_hg across from rdh's
    lassign $casbd(lg) x1 x2
    paint_box m4 140.3 222.0 $x2 223.0
    paint_box m4 140.3 212.4 140.92 223.0
    via_stack 140.3 212.4 140.92 213.0 2 4
    lassign $casbd(hg) x1 x2
    paint_box m4 142.6 219.5 $x2 220.5
    paint_box m4 142.6 213.4 143.4 220.5
    via_stack 142.6 213.4 143.4 214.0 2 4

    # gain: from its pin up on metal3 and across on metal5 to the gain bus;
    # rpu from vcc near the pin
    via_stack 162.5 202.5 164.5 203.9 2 5
    paint_box m5 162.5 202.5 260.0 203.9
    via_stack 258.0 202.5 260.0 203.9 3 5
    paint_box m3 258.0 5.0 260.0 203.9
    via_stack 254.0 1.0 264.0 9.0 3 7
    pin gain 254.0 0.0 264.0 10.0
    report_route gain_pin [expr {(203.2 - 5.0) + (259.0 - 163.5)}] 0 dc
    bias_place rpu $rpu 252.0 12.6
    paint_box m2 197.0 11.0 252.8 13.0
    paint_box m2 252.0 72.6 260.0 74.0
    via_stack 258.0 72.6 260.0 74.0 2 3
}

# a failed step must stop the build, not leave a partial drawing
if {[catch {
    draw_stage1
    draw_cascode1
    draw_vs1
    set xshift $stage2_shift
    draw_stage2
    set xshift 0.0
    draw_handoffs
    draw_gain
    draw_bias
    select top cell
    gds write [file join $out lna_core.magic.gds]
} message]} {
    puts stderr "lna_core: $message"
    exit 1
}
quit -noprompt
