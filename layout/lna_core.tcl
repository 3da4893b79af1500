set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]

drc off
gds readonly true
gds rescale false
foreach emitters {1 2 8} {
    gds read [file join $out npn13g2_nx$emitters.gds]
}
load lna_core
box 0 0 0 0

# common primitives

proc paint_box {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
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
    select clear
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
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

# routes are counted at 1 pH/um, via stacks included
proc report_route {name lateral vias} {
    puts [format "route %s %.2f um (%.2f lateral, %.2f in vias)" \
        $name [expr {$lateral + $vias}] $lateral $vias]
}

# region a: pads, cin, stage 1 with q5's group, strap g1

# substrate tap: contacts over the box, p+ and metal1 around them
proc stage1_tap {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
}

proc draw_stage1 {} {
    # resistors without bar contacts (CntB.h1), guard ring or metal2 on their heads
    set res {bar 0 guard 0 vias 0}

    # sizes, one device a line
    # rd1, rs1 and re5 are wide and short because each is only some ohms, and
    # rs1 carries the whole of stage 1's current
    set cin {w 10.62 l 10.62}
    set cd1 {w 26 l 26}
    set cs1 {w 30 l 30}
    set rd1 {w 20 l 0.75}
    set rb1 {w 1 l 1.6}
    set rb5 {w 1 l 1.6}
    set re5 {w 20 l 0.5}
    set rt1 {w 0.5 l 4.84}
    set rl1 {w 0.5 l 20.2}
    set rsh1 {w 1 l 1.17}
    set rs1 {w 20 l 1.27}

    # ground, signal and ground pads, the column's top at the core's edge
    set pad [device_cell bondpad width 60 height 60 shape square depth 1]
    place padg1 $pad 30 70
    place pad $pad 30 170
    place padg2 $pad 30 270

    # strap g1, the buses of region a and the ground pads' ties
    foreach layer {metal1 metal2} {
        paint_box $layer 206 0 214 300
        paint_box $layer 20 26 214 32
        paint_box $layer 20 226 214 232
        paint_box $layer 96 26 102 232
    }
    paint_box metal7 20 30 40 40
    via_stack 21 26 39 39 1 7
    paint_box metal7 20 232 40 240
    via_stack 21 226 39 239 1 7

    # hand-off boxes
    paint_box metal3 196 40 202 46
    paint_box metal3 192 70 202 80
    paint_box metal5 216 250 224 258

    # pins, each coil's pair 10 um apart
    pin gnd 25 290 35 300
    pin rfin 62 290 72 300
    pin rf1 80 290 90 300
    pin b1 123 290 133 300
    pin gnd 135 290 145 300
    pin e1 155 290 165 300
    pin c2 167 290 177 300
    pin vs1 187 290 197 300

    # rfin from the pad up to its pin, cin beside the pad with its bottom
    # plate on the pad side, rf1 from cin's top plate up to its pin
    paint_box metal7 60 180 72 195
    paint_box metal7 62 180 72 300
    device cin cap_cmim 81 190 0 {*}$cin guard 0
    paint_box metal5 64.5 186 75.2 194
    via_stack 64.5 186 71.5 194 5 7
    paint_box metal6 78 194 88 200.5
    via_stack 78 197.5 88 200.5 6 7
    paint_box metal7 80 197.5 90 300
    report_route rfin [expr {(67 - 60) + (290 - 187.5)}] 0
    report_route rf1 [expr {(85 - 81) + (290 - 195.11)}] [expr {[metal_z 7] - [metal_z 6]}]

    # q1 under the e1 pin and q2 below it, both base up
    set qx 153.525
    place q1 npn13g2_nx8 $qx 292.0 v
    place q2 npn13g2_nx8 $qx 284.5 v

    # e1: the emitter strip lies under its pin, so the route is the stack alone
    via_stack 155.2 291.23 164.8 292.785 2 6
    paint_box metal6 155 290.5 165 293.5
    via_stack 155 290.6 165 293.4 6 7
    report_route e1 0 [expr {[metal_z 7] - [metal_z 2]}]

    # c1: q1's collector down to q2's emitter on metal2
    paint_box metal2 152.6 283.73 167.4 290.98
    via_stack 152.8 290.56 167.2 290.96 1 2

    # b1: q1's base widened inside its ring, out at the left on metal3 past
    # the gnd pin's stack, rb1 at the right end
    paint_box metal1 152.55 293.02 167.45 294.4
    paint_box metal1 145.5 293.02 152.55 294.4
    via_stack 145.5 292.6 148.0 294.8 1 3
    paint_box metal3 124 292.6 148.0 294.8
    via_stack 124 291.5 132 294.8 3 7
    report_route b1 [expr {152.55 - 128}] [metal_z 7]

    # rb1 from b1 to vb1, in one row with rb5's units
    device rb1 rhigh 171.0 296.9 0 {*}$rb1 {*}$res
    paint_box metal1 167.45 293.5 171.48 294.4
    paint_box metal1 170.52 293.5 171.48 295.9
    paint_box metal1 171.0 297.9 174.0 298.3
    via_stack 172.0 297.4 174.0 299.6 1 3
    paint_box metal3 172.0 297.4 193.0 299.6

    # c2: q2's collector out at the right, up to its pin on topmetal2 and on
    # metal5 across strap g1 to stage 2
    paint_box metal1 152.6 281.6 167.4 283.48
    paint_box metal1 167.4 281.6 172.0 283.48
    via_stack 171.0 280.5 177.0 283.5 1 7
    paint_box metal7 171.5 280.5 177 290
    paint_box metal5 171.0 250 177.0 283.5
    paint_box metal5 171.0 250 224 258
    report_route c2 [expr {(174.0 - 167.4) + (290 - 282.0)}] [metal_z 7]
    report_route c2_to_stage2 [expr {(174.0 - 167.4) + (282.0 - 254) + (216 - 174.0)}] [metal_z 5]

    # rd1 beside q2's base, the current across it
    # the end on cd1's side moves with the length and its wire runs back to
    # the stack, so rd1 drawn with w and l swapped still joins both nets
    set w [dict get $rd1 w]
    set l [dict get $rd1 l]
    set xa 150.0
    set xc [expr {$xa - $l / 2.0 - 0.28}]
    set xb [expr {$xc - $l / 2.0 - 0.28}]
    set yc 276.9
    device rd1 rppd $xc $yc 90 {*}$rd1 {*}$res
    set ylo [expr {$yc - $w / 2.0 + 0.02}]
    set yhi [expr {$yc + $w / 2.0 - 0.02}]
    paint_box metal1 [expr {$xa - 0.08}] $ylo [expr {$xa + 0.25}] 286.9
    paint_box metal1 [expr {$xa - 0.08}] 285.52 152.6 286.9

    # cd1 fed along rd1's far end on topmetal1
    set feed_left [expr {$xa - 2.425}]
    set feed_right [expr {$xa - 1.105}]
    paint_box metal1 [expr {min($xb - 0.08, $feed_left)}] [expr {max($ylo, 267.0)}] \
        [expr {max($xb + 0.08, $feed_right)}] [expr {min($yhi, 285.5)}]
    # two stacks, so that no metal5 runs 10 um beside the plate at 0.21 um
    via_stack $feed_left 267.0 $feed_right 275.95 1 6
    via_stack $feed_left 276.55 $feed_right 285.5 1 6
    paint_box metal1 $feed_left 267.0 $feed_right 285.5
    paint_box metal6 146.0 267.0 $feed_right 285.5
    set cdx [expr {$feed_left - 0.21 - 13.6}]
    set cdy 273.06
    device cd1 cap_cmim $cdx $cdy 0 {*}$cd1 guard 0

    # cd1's bottom plate up to the gnd pin of le
    set ground_bottom 287.5
    set ground_top 289.4
    paint_box metal5 136 286.0 144 $ground_top
    via_stack 136 $ground_bottom 144 $ground_top 5 7
    paint_box metal7 136 $ground_bottom 144 290

    set cap_right [expr {$cdx + 13.0}]
    set cap_top [expr {$cdy + 13.0}]
    set base_side [expr {(152.55 - $xa) + ($xa - $xb) + ($xb - $cap_right)}]
    set ground_side [expr {($ground_bottom + $ground_top) / 2.0 - $cap_top}]
    report_route cd1_loop_base $base_side [metal_z 6]
    report_route cd1_loop_ground $ground_side [expr {[metal_z 7] - [metal_z 5]}]
    report_route cd1_loop [expr {$base_side + $ground_side}] [expr {[metal_z 6] + [metal_z 7] - [metal_z 5]}]

    # substrate taps: q1's on its left, q2's below it, both onto cd1's bottom plate
    stage1_tap 149.05 288.9 149.35 292.2
    paint_box metal1 145.8 288.9 149.4 291.0
    via_stack 145.8 288.9 147.9 291.0 1 5
    paint_box metal5 145.8 286.0 147.365 291.0
    stage1_tap 150.6 280.2 160.8 280.5
    paint_box metal1 151.0 264.0 151.8 280.55
    via_stack 151.0 264.0 151.8 265.5 1 2
    paint_box metal2 145.0 264.0 151.8 265.5
    via_stack 145.0 263.5 147.0 266.0 2 5

    # cd1's bottom plate down to the bus at y 226 on its left
    set plate_left [expr {$cdx - 13.6}]
    paint_box metal5 114.5 262 [expr {$plate_left + 0.5}] 284
    via_stack 114.5 262 118.0 284 1 5
    paint_box metal1 114.5 226 118.0 284
    paint_box metal2 114.5 226 118.0 284

    # divider rt1 and rl1 onto qd1, fed from cd1's top plate
    paint_box metal6 122.5 255 125.5 262
    via_stack 122.5 255 125.5 257.6 1 6
    device rt1 rppd 121.5 250.5 0 {*}$rt1 {*}$res
    device rl1 rppd 127.5 244.0 0 {*}$rl1 {*}$res
    paint_box metal1 121.27 253.12 121.73 254.2
    paint_box metal1 121.2 254.2 127.8 255.6
    place qd1 npn13g2_nx1 133.5 237.5
    paint_box metal1 131.0 236.24 132.6 236.48
    paint_box metal1 131.0 238.52 132.6 238.96
    paint_box metal1 131.0 233.54 131.8 238.96
    paint_box metal1 127.27 233.54 131.8 234.2
    paint_box metal2 132.8 228 134.2 238.0
    stage1_tap 138.0 234.6 138.3 240.8
    paint_box metal1 137.9 230 138.4 241

    # vcc to rt1 along metal3
    paint_box metal1 121.5 246 122.5 248
    via_stack 120.9 244.5 122.9 248.0 1 3
    paint_box metal3 120.9 236 122.9 248
    paint_box metal3 120.9 236 196.8 239

    # q5 beside q1, the same way up
    place q5 npn13g2_nx2 181.15 292.0 v

    # rb5: four units of rb1's size above q5, b5 at the first
    paint_box metal1 180.175 293.02 183.975 294.4
    paint_box metal1 182.72 294.0 183.68 295.9
    foreach {name x} {rb5d 183.2 rb5c 185.4 rb5b 187.6 rb5a 189.8} {
        device $name rhigh $x 296.9 0 {*}$rb5 {*}$res
    }
    paint_box metal1 182.72 297.9 185.88 298.06
    paint_box metal1 184.92 295.74 188.08 295.9
    paint_box metal1 187.12 297.9 190.28 298.06
    paint_box metal1 189.32 295.74 191.5 295.9
    via_stack 191.0 294.5 193.0 299.6 1 4

    # re5a to re5c under q5, their ends shared in pairs, e5 left and ground right
    foreach {name y} {re5a 284.3 re5b 281.9 re5c 279.5} {
        device $name rppd 190.5 $y 0 {*}$re5 {*}$res
    }
    paint_box metal1 180.52 282.35 200.48 283.85
    paint_box metal1 180.52 279.95 200.48 281.45
    paint_box metal1 180.52 284.5 181.5 285.3
    paint_box metal1 199.5 278.4 200.48 279.1
    paint_box metal2 180.6 279.95 181.4 292.785
    via_stack 180.6 284.55 181.4 285.25 1 2
    via_stack 180.6 280.1 181.4 281.3 1 2
    paint_box metal2 199.6 277.6 200.4 283.85
    via_stack 199.6 282.4 200.4 283.8 1 2
    via_stack 199.6 278.4 200.4 279.1 1 2
    paint_box metal1 199.6 277.6 206 279.1
    paint_box metal2 199.6 277.6 206 279.1

    # q5's tap on its right, to strap g1
    stage1_tap 187.25 289.0 187.55 294.5
    paint_box metal1 187.0 292.0 203 293.0
    paint_box metal1 202 277.6 203 293.0

    # vb1: q5's collector, rb5a and rb1 onto the trunk down to the hand-off box
    paint_box metal1 180.225 289.1 183.925 290.98
    paint_box metal1 183.0 286.0 183.9 290.98
    paint_box metal1 183.0 286.0 197.5 287.0
    via_stack 197 285.8 201 287.6 1 4
    paint_box metal4 197 40 201 299.6
    paint_box metal4 191 297.4 201 299.6
    via_stack 197 40.5 201 45.5 3 4

    # vs1: rs1 from vcc, rsh1 across to c2, cs1 to ground
    device cs1 cap_cmim 189.6 220.6 0 {*}$cs1 guard 0
    paint_box metal5 205 208 210 233
    via_stack 206.5 208 210 233 1 5
    device rs1 rppd 185 239.0 0 {*}$rs1 {*}$res
    device rsh1 rppd 184.0 246.5 0 {*}$rsh1 {*}$res
    paint_box metal1 188 239.835 192 243.5
    via_stack 188 241.0 192 243.5 1 7
    paint_box metal7 188 241.0 195 290
    paint_box metal6 188 235 192 243.5
    paint_box metal1 183.52 243.0 184.48 245.715
    paint_box metal1 183.52 243.0 192 243.5
    paint_box metal1 183.52 247.285 184.48 248.5
    via_stack 182.5 248.5 185.5 251.5 1 5
    paint_box metal1 194.5 237.9 196.8 238.3
    via_stack 195.3 236.8 196.8 239.0 1 3
    paint_box metal3 193.3 70 196.8 239
}

# region b: stage 2 with q6's group

proc stage2_tap {x1 y1 x2 y2} {
    paint_box psd $x1 $y1 $x2 $y2
    paint_box m1 $x1 $y1 $x2 $y2
    paint_box psc [expr {$x1 + 0.15}] [expr {$y1 + 0.15}] [expr {$x2 - 0.15}] [expr {$y2 - 0.15}]
}

proc draw_stage2 {} {
    set z2 [metal_z 2]
    set z5 [metal_z 5]
    set z6 [metal_z 6]
    set z7 [metal_z 7]

    # cascode row: q6 and q3 base up, q4 collector up
    set y0 287.0
    set x6 230.45
    set x3 241.0
    set x4 263.15
    place q6 npn13g2_nx2 $x6 $y0 v
    place q3 npn13g2_nx8 $x3 $y0 v
    place q4 npn13g2_nx8 $x4 $y0 0

    # terminal strips of the PCell (Nx = 8), relative to the first emitter
    set strip_left -0.975
    set strip_right 13.925
    set emitter_edge 0.77
    set base_centre 1.14
    set collector_centre 1.24

    # substrate taps
    stage2_tap 225.7 283.5 226.5 290.0
    stage2_tap 236.25 283.5 237.05 290.0
    stage2_tap 227.3 282.02 257.1 282.82
    stage2_tap 279.85 284.0 280.65 290.5
    paint_box m1 226.5 282.02 227.3 282.82
    paint_box m1 236.25 282.02 237.05 283.5

    # ground grid, tied to G1 and G2
    via_stack 206.0 283.5 226.5 288.5 1 2
    via_stack 222.0 126.0 226.5 288.5 1 2
    via_stack 281.0 126.0 284.0 290.5 1 2
    paint_box m1 279.85 284.0 281.0 290.5
    via_stack 333.0 126.0 336.0 289.0 1 2

    # emitters of q6 and q3 down onto the tap strip
    paint_box m2 229.525 282.02 233.225 286.3
    via_stack 229.6 282.07 233.1 282.77 1 2
    paint_box m2 240.075 282.02 254.875 286.3
    via_stack 240.2 282.07 254.7 282.77 1 2

    # pin stacks over the middle of q3's base bus and the end of q4's collector bus
    set stack_bottom [expr {$y0 + 1.1}]
    set stack_top [expr {$y0 + 4.1}]
    set b3_stack [expr {$x3 + 4.975}]
    set c4_stack [expr {$x4 + 11.35}]

    # b3: base bus of q3, stack up to the pin, rb2 from vb2
    paint_box m1 [expr {$x3 + $strip_left}] [expr {$y0 + 1.02}] [expr {$x3 + $strip_right}] [expr {$y0 + 3.0}]
    via_stack $b3_stack $stack_bottom [expr {$b3_stack + 3.0}] $stack_top 1 7
    set pin_bottom 290.0
    pin b3 [expr {$x3 + 1.475}] $pin_bottom [expr {$x3 + 11.475}] 300.0
    device rb2 rhigh 252.0 292.1 0 w 1 l 1.6 bar 0 guard 0 vias 0
    paint_box m1 251.52 289.9 252.48 291.205
    via_stack 251.4 292.85 252.6 293.85 1 3
    paint_box m3 251.4 292.85 252.6 299.0

    # c3: collector bus of q3 to the emitter of q4 through the gap
    paint_box m1 240.075 284.0 259.3 285.98
    paint_box m1 257.8 284.0 259.3 287.77
    via_stack 257.85 284.1 259.25 287.7 1 2
    paint_box m2 257.8 286.215 262.3 287.77

    # c4: collector bus of q4, stack up to the pin, Metal5 over to cout
    paint_box m1 [expr {$x4 - 0.925}] [expr {$y0 + 1.02}] [expr {$x4 + 13.875}] [expr {$y0 + 3.0}]
    via_stack $c4_stack $stack_bottom [expr {$c4_stack + 3.0}] $stack_top 1 7
    pin c4 271.0 $pin_bottom 281.0 300.0
    paint_box m5 [expr {$c4_stack + 3.0}] $stack_bottom 285.5 $stack_top

    # cas2: base bus of q4 down onto rd2, rd2 onto the casd2 stack
    set rd2_y [expr {$y0 - 4.3}]
    set rd2_head [expr {0.75 / 2 + 0.24}]
    paint_box m1 [expr {$x4 + $strip_left}] 283.17 [expr {$x4 + $strip_right}] 285.98
    device rd2 rppd [expr {$x4 + 6.475}] $rd2_y 0 w 20 l 0.75 bar 0 guard 0 vias 0
    set casd2_stack_left [expr {$x4 - 0.9}]
    set casd2_stack_bottom [expr {$y0 - 7.5}]
    set casd2_stack_top [expr {$y0 - 4.9}]
    via_stack $casd2_stack_left $casd2_stack_bottom [expr {$x4 + 13.9}] $casd2_stack_top 1 6
    paint_box m6 260.0 $casd2_stack_bottom [expr {$casd2_stack_left + 0.05}] $casd2_stack_top

    # cd2 under q3, bottom plate onto the emitter ground of q3
    set cd2_x 247.95
    set cd2_y 270.5
    device cd2 cap_cmim $cd2_x $cd2_y 0 w 26 l 26 guard 0
    set cd2_right [expr {$cd2_x + 13.0}]
    set cd2_top [expr {$cd2_y + 13.0}]
    set ground_stack_bottom [expr {$y0 - 3.0}]
    set ground_stack_top [expr {$y0 - 1.0}]
    paint_box m5 240.1 [expr {$ground_stack_bottom - 0.1}] 254.9 [expr {$ground_stack_top + 0.1}]
    via_stack 240.2 $ground_stack_bottom 254.7 $ground_stack_top 2 5

    # divider rt2 and rl2 onto qd2
    device rt2 rppd 270.5 274.0 0 w 0.5 l 4.84 bar 0 guard 0 vias 0
    device rl2 rppd 265.5 261.0 0 w 0.5 l 20.2 bar 0 guard 0 vias 0
    paint_box m1 270.27 276.5 270.73 279.6
    paint_box m1 265.27 271.2 265.73 279.6
    place qd2 npn13g2_nx1 272.5 247.0 0
    paint_box m1 267.4 248.01 273.425 248.45
    paint_box m1 267.4 245.74 271.6 245.98
    paint_box m1 267.4 245.74 268.0 250.9
    paint_box m1 265.27 250.5 268.0 250.9
    paint_box m2 271.575 246.215 281.0 247.77
    stage2_tap 276.25 244.0 277.05 250.5
    stage2_tap 269.35 242.47 277.05 243.27
    paint_box m1 277.05 249.5 281.0 250.5

    # vcc: hand-off box, trunk to rs2, branch to rt2
    paint_box m3 300.0 136.0 310.0 146.0
    paint_box m3 302.0 136.0 308.0 252.8
    paint_box m3 270.0 240.0 308.0 242.0
    paint_box m3 270.0 240.0 271.0 271.5
    via_stack 270.0 270.6 271.0 271.5 1 3

    # vb2: hand-off box, trunk, line along the top edge, q6 collector
    paint_box m3 340.0 136.0 346.0 142.0
    paint_box m3 341.0 136.0 344.0 299.0
    paint_box m3 227.45 297.0 344.0 299.0
    paint_box m1 227.45 284.0 233.225 285.98
    via_stack 227.45 284.0 229.05 286.0 1 3
    paint_box m3 227.45 284.0 229.05 299.0

    # rb6a to rb6d in series from vb2 to the base bus of q6
    device rb6a rhigh 228.6 292.1 0 w 1 l 1.6 bar 0 guard 0 vias 0
    device rb6b rhigh 230.8 292.1 0 w 1 l 1.6 bar 0 guard 0 vias 0
    device rb6c rhigh 233.0 292.1 0 w 1 l 1.6 bar 0 guard 0 vias 0
    device rb6d rhigh 235.2 292.1 0 w 1 l 1.6 bar 0 guard 0 vias 0
    via_stack 227.9 290.65 229.1 291.25 1 3
    paint_box m1 228.12 292.995 231.28 293.285
    paint_box m1 230.32 290.915 233.48 291.205
    paint_box m1 232.52 292.995 235.68 293.285
    paint_box m1 229.475 288.02 235.68 290.0
    paint_box m1 234.72 289.9 235.68 291.205

    # cm on the c2 hand-off box, top plate up to the m pin
    set cm_y 257.5
    paint_box m5 216.0 250.0 224.0 258.0
    device cm cap_cmim 220.0 $cm_y 0 w 5.36 l 5.36 guard 0
    set cm_plate_top [expr {$cm_y + 5.36 / 2 - 0.2}]
    paint_box m7 216.0 255.0 226.0 $pin_bottom
    via_stack 217.6 255.1 222.4 259.9 6 7
    pin m 216.0 $pin_bottom 226.0 300.0

    # cout beside q4, top plate onto the rfout line
    set cout_x 291.635
    device cout cap_cmim $cout_x 282.635 0 w 12.07 l 12.07 guard 0
    set rfout_via 297.0
    via_stack 287.0 278.0 $rfout_via 287.0 6 7
    paint_box m7 287.0 277.0 480.0 287.0
    set rfout_pin 470.0
    pin rfout $rfout_pin 277.0 480.0 287.0

    # vs2: cs2 under its pin, rs2 below cs2, rsh2 across to c4
    device cs2 cap_cmim 315.6 273.6 0 w 30 l 30 guard 0
    paint_box m6 301.0 288.0 309.0 295.0
    via_stack 301.0 290.0 309.0 292.0 6 7
    pin vs2 300.0 $pin_bottom 310.0 300.0
    paint_box m5 331.2 260.0 336.0 288.0
    via_stack 333.0 260.0 336.0 288.0 1 5
    device rs2 rppd 315.6 253.6 0 w 20 l 1.27 bar 0 guard 0 vias 0
    via_stack 305.7 254.4 325.5 256.6 1 6
    paint_box m6 305.7 254.4 325.5 259.5
    via_stack 305.7 250.6 325.5 252.8 1 3
    device rsh2 rppd 292.0 294.0 90 w 1 l 1.6 bar 0 guard 0 vias 0
    paint_box m1 287.0 293.52 291.1 294.48
    via_stack 286.0 292.8 288.0 294.9 1 5
    paint_box m5 286.0 289.0 288.0 294.9
    paint_box m1 292.9 293.52 302.5 294.48
    via_stack 300.8 292.6 303.0 295.0 1 6

    # measured routes, from the edge of a device's own metal, with the via stacks
    set stack_centre [expr {($stack_bottom + $stack_top) / 2}]
    report_route m_to_cm_top [expr {$pin_bottom - $cm_plate_top}] [expr {$z7 - $z6}]
    report_route b3_to_q3_base [expr {$stack_centre - ($y0 + $base_centre)}] $z7
    report_route c4_to_pin [expr {$stack_centre - ($y0 + $collector_centre)}] $z7
    report_route c4_to_cout [expr {($cout_x - 12.07 / 2) - ($c4_stack + 1.5)}] $z5
    report_route cout_to_rfout [expr {$rfout_pin - $rfout_via}] [expr {$z7 - $z6}]

    set top [expr {(($y0 - $base_centre) - ($rd2_y + $rd2_head)) + 2 * $rd2_head \
        + (($rd2_y - $rd2_head) - ($casd2_stack_bottom + $casd2_stack_top) / 2) \
        + ($casd2_stack_left - $cd2_right)}]
    set ground_centre [expr {($ground_stack_bottom + $ground_stack_top) / 2}]
    set bottom [expr {($ground_centre - $cd2_top) + (($y0 - $emitter_edge) - $ground_centre)}]
    report_route cd2_loop_top $top $z6
    report_route cd2_loop_bottom $bottom [expr {$z5 - $z2}]
    report_route cd2_loop [expr {$top + $bottom}] [expr {$z6 + $z5 - $z2}]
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
    set xc 370.0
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
    set xbus [dict create iref {} vb2 340.0 vb1 322.0]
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
    paint_box m1 $xt [expr {$y0 + 0.5}] 476.0 [expr {$y0 + 1.5}]

    # en to both gates, iref from mn0
    set xen [expr {($x3g + $x0g) / 2.0}]
    paint_box m1 $x3g [expr {$y0 - 0.85}] $x0g [expr {$y0 - 0.55}]
    paint_box m1 [expr {$xen - 1.0}] [expr {$y0 - 1.2}] [expr {$xen + 1.0}] [expr {$y0 - 0.55}]
    via_stack [expr {$xen - 1.0}] [expr {$y0 - 3.0}] [expr {$xen + 1.0}] [expr {$y0 - 1.0}] 1 3
    bias_wire en_pin m3 2.0 $xen [expr {$y0 - 2.0}] $xen 5.0
    paint_box m2 [expr {$x0d - 0.13}] [expr {$y0 + 0.45}] [expr {$x0d + 0.13}] [expr {$y0 + 1.55}]
    paint_box via1 [expr {$x0d - 0.1}] [expr {$y0 + 0.5}] [expr {$x0d + 0.1}] [expr {$y0 + 1.5}]
    set xi [expr {$xt + 2.5}]
    bias_wire iref_mn0 m2 0.8 $x0d [expr {$y0 + 1.0}] $xi [expr {$y0 + 1.0}] $xi [expr {$y0 - 6.0}] 370.0 [expr {$y0 - 6.0}]
    bias_wire iref_pin m3 4.0 370.0 [expr {$y0 - 2.4}] 370.0 5.0
    paint_box via2 368.5 [expr {$y0 - 1.5}] 371.5 [expr {$y0 - 0.7}]
    paint_box via2 368.5 [expr {$y0 - 6.3}] 371.5 [expr {$y0 - 5.7}]

    # vb2 riser to stage 2, with rk2 below and cb2 above the row
    bias_wire vb2_stage2 m3 6.0 343.0 [expr {$y0 - 12.0}] 343.0 139.0
    paint_box via2 340.5 [expr {$y0 - 2.85}] 345.5 [expr {$y0 - 2.15}]
    bias_place cb2 $cb2 351.4 99.4
    paint_box m6 340.0 106.0 352.5 112.0
    via_stack 340.0 106.0 346.0 112.0 3 6
    paint_box m5 354.0 120.0 370.0 126.0
    via_stack 354.0 121.0 370.0 126.0 2 5

    bias_place rk2 $rk2 342.75 12.6
    paint_box m2 340.0 72.6 346.0 74.0
    paint_box via2 340.5 72.9 345.5 73.7
    bias_wire rk2_vcc m2 2.0 305.0 12.0 343.5 12.0

    # cpg between pg and vcc
    bias_place cpg $cpg 379.4 103.4
    paint_box m5 382.0 [expr {$yvcc + 0.2}] 388.0 104.0
    via_stack 382.0 [expr {$yvcc + 0.2}] 388.0 [expr {$yvcc + 1.8}] 2 5
    paint_box m6 389.0 106.0 398.0 112.0
    via_stack 392.0 106.0 398.0 112.0 3 6
    bias_wire cpg_pg m3 4.0 395.0 109.0 395.0 [expr {$ypg + 2.0}]
    paint_box via2 393.5 [expr {$ypg + 0.1}] 396.5 [expr {$ypg + 0.4}]

    # supply spine from the vcc pin over cdec
    bias_place cdec $cdec 269.4 15.4
    bias_wire vcc_spine m7 10.0 305.0 5.0 305.0 117.0
    paint_box via6 300.0 20.0 310.0 74.0
    via_stack 300.0 8.0 310.0 14.0 2 7
    via_stack 300.0 83.0 310.0 93.0 2 7
    via_stack 300.0 112.0 310.0 122.0 3 7
    bias_wire vcc_stage2 m3 10.0 305.0 117.0 305.0 141.0

    # the row is fed at its centre only, so that both halves of every mirror
    # see the same drop along the supply bar
    set yfeed [expr {($yvcc + $ytap + 0.8) / 2.0}]
    bias_wire vcc_row m4 3.3 310.0 $yfeed $xc $yfeed
    via_stack [expr {$xc - 3.0}] $yvcc [expr {$xc + 3.0}] [expr {$ytap + 0.8}] 2 4

    # vcc to stage 1
    bias_wire vcc_stage1 m7 10.0 305.0 87.0 221.0 87.0
    via_stack 216.0 82.0 226.0 92.0 3 7
    bias_wire vcc_stage1 m3 10.0 221.0 87.0 221.0 75.0 197.0 75.0

    # vb1 from the row to cb1, rk1 and stage 1
    via_stack 322.0 79.0 326.0 81.0 2 4
    bias_wire vb1_stage1 m4 2.0 325.0 80.0 226.0 80.0 226.0 20.5
    bias_place cb1 $cb1 231.4 29.4
    paint_box m6 216.0 40.0 232.5 46.0
    via_stack 216.0 40.0 222.0 46.0 3 6
    paint_box m4 216.0 40.0 228.0 46.0
    bias_wire vb1_stage1 m3 6.0 219.0 43.0 199.0 43.0

    bias_place rk1 $rk1 257.75 20.5
    bias_wire rk1_vb1 m2 1.0 258.0 20.7 226.0 20.7
    via_stack 224.0 19.7 228.0 21.7 2 4
    paint_box m2 257.8 80.9 258.2 84.0
    via_stack 256.0 83.0 260.0 91.0 2 7

    # hand-off boxes
    paint_box m3 196.0 40.0 202.0 46.0
    paint_box m3 192.0 70.0 202.0 80.0
    paint_box m3 300.0 136.0 310.0 146.0
    paint_box m3 340.0 136.0 346.0 142.0

    # ground strap G2, bottom strip, right column and plate ties
    via_stack 214.0 126.0 480.0 134.0 1 2
    via_stack 206.0 1.0 480.0 7.0 1 2
    via_stack 474.0 1.0 480.0 126.0 1 2
    paint_box psd 216.0 3.6 470.0 4.4
    paint_box psc 216.3 3.92 469.7 4.08
    paint_box m5 236.0 1.0 248.0 30.0
    via_stack 236.0 1.0 248.0 7.0 2 5
    paint_box m5 272.0 1.0 296.0 16.0
    via_stack 272.0 1.0 296.0 7.0 2 5
    paint_box m5 314.0 1.0 328.0 16.0
    via_stack 314.0 1.0 328.0 7.0 2 5

    # pins
    via_stack 238.0 1.0 248.0 9.0 1 7
    pin gnd 238.0 0.0 248.0 10.0
    pin vcc 300.0 0.0 310.0 10.0
    via_stack 365.0 1.0 375.0 9.0 3 7
    pin iref 365.0 0.0 375.0 10.0
    via_stack [expr {$xen - 5.0}] 1.0 [expr {$xen + 5.0}] 9.0 3 7
    pin en [expr {$xen - 5.0}] 0.0 [expr {$xen + 5.0}] 10.0

    dict for {name length} $route {
        report_route $name $length 0
    }
}

# a failed step must stop the build, not leave a partial drawing
if {[catch {
    draw_stage1
    draw_stage2
    draw_bias
    select top cell
    gds write [file join $out lna_core.magic.gds]
} message]} {
    puts stderr "lna_core: $message"
    exit 1
}
quit -noprompt
