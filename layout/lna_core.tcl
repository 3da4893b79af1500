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
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# the cuts sit inside the rectangle by each via's enclosure rule, so every
# metal of the stack covers the whole rectangle
proc via_stack {x1 y1 x2 y2 from to} {
    set inset {0 0.06 0.06 0.06 0.06 0.35 0}
    set least {0 0.2 0.2 0.2 0.2 0.62 1.9}
    for {set metal $from} {$metal <= $to} {incr metal} {
        paint_box metal$metal $x1 $y1 $x2 $y2
    }
    for {set via $from} {$via < $to} {incr via} {
        set d [lindex $inset $via]
        if {$x2 - $x1 - 2 * $d < [lindex $least $via] || $y2 - $y1 - 2 * $d < [lindex $least $via]} {
            error "via$via does not fit in $x1 $y1 $x2 $y2"
        }
        paint_box via$via [expr {$x1 + $d}] [expr {$y1 + $d}] [expr {$x2 - $d}] [expr {$y2 - $d}]
    }
}

# device placement

# one cell per type and size, made once
proc stage1_cell {type params} {
    global stage1_cells
    set key "$type $params"
    if {![info exists stage1_cells($key)]} {
        set stage1_cells($key) [magic::gencell_makecell sg13g2::$type {*}$params]
        load lna_core
    }
    return $stage1_cells($key)
}

proc stage1_place {name cell x y {orient 0}} {
    select clear
    box 0 0 0 0
    getcell $cell $orient child 0 0 parent ${x}um ${y}um
    identify $name
    select clear
}

# resistors without guard ring, bar contacts or their own vias
proc stage1_res {name type size x y {orient 0}} {
    set cell [stage1_cell $type [concat $size {bar 0 guard 0 vias 0}]]
    stage1_place $name $cell $x $y $orient
}

proc stage1_cap {name size x y} {
    set cell [stage1_cell cap_cmim [concat $size {guard 0}]]
    stage1_place $name $cell $x $y
}

# substrate tap: contacts over the box, p+ and metal1 around them
proc stage1_tap {x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
}

proc stage1_pin {name x1 y1 x2 y2} {
    paint_box metal7 $x1 $y1 $x2 $y2
    label $name c metal7
    port make
}

# measured routes at 1 pH/um, printed for the layout notes
proc stage1_route {name points} {
    set length 0
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} break
        set length [expr {$length + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    puts [format "route %-12s %6.1f um" $name $length]
    return $length
}

proc stage1_sum {name args} {
    set length [expr [join $args +]]
    puts [format "route %-12s %6.1f um" $name $length]
}

proc draw_stage1 {} {
    # sizes
    set cin_size {w 10.62 l 10.62}
    set cd1_size {w 26 l 26}
    set cs1_size {w 30 l 30}
    set rd1_size {w 20 l 0.75}
    set rb1_size {w 1 l 1.6}
    set rb5_size {w 1 l 1.6}
    set rt1_size {w 0.5 l 4.84}
    set rl1_size {w 0.5 l 20.2}
    set rsh1_size {w 1 l 1.17}
    set rs1_size {w 20 l 1.27}
    set re5_size {w 20 l 0.5}

    # ground, signal and ground pads, the column's top at the core's edge
    set pad [stage1_cell bondpad {width 60 height 60 shape square depth 1}]
    stage1_place padg1 $pad 30 70
    stage1_place pad $pad 30 170
    stage1_place padg2 $pad 30 270

    # strap g1 and the ground buses of region a
    paint_box metal1 206 0 214 300
    paint_box metal2 206 0 214 300
    foreach {y1 y2} {26 32 226 232} {
        paint_box metal1 20 $y1 214 $y2
        paint_box metal2 20 $y1 214 $y2
    }
    paint_box metal1 96 26 102 232
    paint_box metal2 96 26 102 232
    paint_box metal7 20 30 40 40
    via_stack 21 26 39 39 1 7
    paint_box metal7 20 232 40 240
    via_stack 21 226 39 239 1 7

    # hand-off boxes
    paint_box metal3 196 40 202 46
    paint_box metal3 192 70 202 80
    paint_box metal5 216 250 224 258

    # pins
    stage1_pin gnd 25 290 35 300
    stage1_pin rfin 62 290 72 300
    stage1_pin rf1 80 290 90 300
    stage1_pin b1 123 290 133 300
    stage1_pin gnd 135 290 145 300
    stage1_pin e1 155 290 165 300
    stage1_pin c2 167 290 177 300
    stage1_pin vs1 187 290 197 300

    # rfin: pad to pin, cin's bottom plate on the pad side
    paint_box metal7 60 180 72 195
    paint_box metal7 62 180 72 300
    stage1_cap cin $cin_size 81 190
    paint_box metal5 64.5 186 75.2 194
    via_stack 64.5 186 71.5 194 5 7
    paint_box metal6 78 194 88 200.5
    via_stack 78 197.5 88 200.5 6 7
    paint_box metal7 80 197.5 90 300
    stage1_route rfin {60 180 67 180 67 290}
    stage1_route rf1 {81 195.1 85 195.1 85 290}

    # q1 under the e1 pin, q2 below it, both upside down
    set qx 153.525
    set q1y 283.5
    set q2y 276.0
    stage1_place q1 npn13g2_nx8 $qx $q1y v
    stage1_place q2 npn13g2_nx8 $qx $q2y v

    # e1: emitter strip straight up into the pin
    via_stack 155.2 282.73 164.8 284.285 2 6
    paint_box metal6 155 282.73 165 289.9
    via_stack 155 286.9 165 290 6 7
    stage1_route e1 {160 283.5 160 290}

    # b1: base widened inside the ring, out over the top to the pin on metal3
    paint_box metal1 152.55 284.52 167.45 285.9
    paint_box metal1 151 284.52 154 289.6
    via_stack 151 287.5 154 289.6 1 3
    paint_box metal3 124 287.5 154 289.6
    via_stack 124 287.5 132 290 3 7
    stage1_route b1 {152.55 284.64 152.55 288.5 128 288.5 128 290}

    # rb1 above q1's base, vb1 at its top
    stage1_res rb1 rhigh $rb1_size 166.2 288.4
    paint_box metal1 165.7 285.5 166.7 287.4
    paint_box metal1 165.72 289.4 168 289.56
    via_stack 167.3 288.3 169.3 289.9 1 3
    paint_box metal3 167.3 288.3 193 289.9

    # c1: q1's collector down to q2's emitter on metal2
    paint_box metal2 152.6 275.23 167.4 282.48
    via_stack 152.8 282.04 167.2 282.48 1 2

    # c2: q2's collector out at the bottom right, up to the pin on topmetal2
    # and across strap g1 on metal5 to stage 2
    paint_box metal1 152.6 273.1 167.4 274.98
    paint_box metal1 163.5 270.0 167.4 274.98
    paint_box metal1 163.5 270.0 177.5 271.8
    via_stack 171.5 268.3 177.5 271.8 1 7
    paint_box metal7 171.5 268.3 177 300
    paint_box metal5 171.5 250 177.5 271.8
    paint_box metal5 171.5 250 224 258
    stage1_route c2 {160 274.76 165.45 274.76 165.45 270.9 174.5 270.9 174.5 290}
    stage1_route c2_to_b {174.5 270.9 174.5 254 216 254}

    # rd1 beside q2's base, current across, so the swap of w and l keeps
    # its ends on the same wires
    set w [dict get $rd1_size w]
    set l [dict get $rd1_size l]
    set xa 149.455
    set xc [expr {$xa - $l / 2.0 - 0.28}]
    set xb [expr {$xc - $l / 2.0 - 0.28}]
    set yc 268.4
    stage1_res rd1 rppd $rd1_size $xc $yc 90
    set ylo [expr {$yc - $w / 2.0 + 0.02}]
    set yhi [expr {$yc + $w / 2.0 - 0.02}]
    paint_box metal1 [expr {$xa - 0.08}] $ylo [expr {$xa + 0.45}] 278.4
    paint_box metal1 [expr {$xa - 0.08}] 277.02 152.6 278.4
    paint_box metal1 [expr {min($xb - 0.08, 145.5)}] [expr {max($ylo, 268.0)}] \
        [expr {max($xb + 0.08, 147.7)}] [expr {min($yhi, 278.4)}]

    # cd1 left of rd1, fed along its whole edge on topmetal1
    set cdx 131.3
    set cdy 273.0
    stage1_cap cd1 $cd1_size $cdx $cdy
    via_stack 145.5 268.0 147.7 278.4 1 6
    paint_box metal6 143.5 258.4 147.7 278.4

    # cd1's bottom plate to the gnd pin of le
    paint_box metal5 136 286.0 144 290
    via_stack 136 287.5 144 290 5 7
    stage1_sum cd1_base [expr {152.55 - 149.455}] [expr {149.455 - 144.1}]
    stage1_sum cd1_ground [expr {290 - 286.6}]

    # substrate taps of q1 (left) and q2 (below) onto cd1's bottom plate
    stage1_tap 149.05 280.3 149.35 286.2
    paint_box metal1 145.3 280.5 149.4 286.0
    via_stack 145.3 280.5 147.7 286.0 1 5
    paint_box metal5 144.5 280.5 147.7 286.0
    stage1_tap 150.6 271.1 160.8 271.4
    paint_box metal1 150.4 264 151.4 271.5
    via_stack 150.4 264 151.4 265.5 1 2
    paint_box metal2 145.3 264 151.4 265.5
    via_stack 145.3 263 147.5 266.5 2 5
    paint_box metal5 144.5 263 147.5 266.5

    # cd1's bottom plate down to bus at y 226 on the left
    paint_box metal5 112 262 118 284
    via_stack 112 262 115.5 284 1 5
    paint_box metal1 112 226 115.5 284
    paint_box metal2 112 226 115.5 284

    # divider onto qd1, fed from cd1's top plate
    paint_box metal6 120 255 123 261
    via_stack 120 255 123 257.6 1 6
    stage1_res rt1 rppd $rt1_size 119 250.5
    stage1_res rl1 rppd $rl1_size 125 244.0
    paint_box metal1 118.77 253.12 119.23 254.2
    paint_box metal1 118.7 254.2 125.3 255.6
    stage1_place qd1 npn13g2_nx1 131.0 237.5
    paint_box metal1 128.5 236.24 130.1 236.48
    paint_box metal1 128.5 238.52 130.1 238.96
    paint_box metal1 128.5 233.6 129.3 238.96
    paint_box metal1 124.77 233.54 129.3 234.2
    paint_box metal2 130.3 228 131.7 238.0
    stage1_tap 135.5 234.6 135.8 240.8
    paint_box metal1 135.4 230 135.9 241
    paint_box metal1 119 246 120 248
    via_stack 118.4 244.5 120.4 248.0 1 3
    paint_box metal3 118.4 236 120.4 248
    paint_box metal3 118.4 236 196.8 239

    # q5 beside q1, the same way up
    stage1_place q5 npn13g2_nx2 181.15 283.5 v

    # rb5: four units of rb1 in a row with rb1, b5 at the first
    paint_box metal1 180.175 284.52 183.975 285.9
    paint_box metal1 182.72 285.5 183.68 287.4
    foreach {name x} {rb5d 183.2 rb5c 185.4 rb5b 187.6 rb5a 189.8} {
        stage1_res $name rhigh $rb5_size $x 288.4
    }
    paint_box metal1 182.72 289.4 185.88 289.56
    paint_box metal1 184.92 287.24 188.08 287.4
    paint_box metal1 187.12 289.4 190.28 289.56
    paint_box metal1 189.32 287.24 191.5 287.4
    via_stack 191 286.9 193 289.9 1 4

    # re5a to re5c under q5, ends shared in pairs: e5 on the left, ground on the right
    foreach {name y} {re5a 275.8 re5b 273.4 re5c 271.0} {
        stage1_res $name rppd $re5_size 190.5 $y
    }
    paint_box metal1 180.52 273.85 200.48 275.35
    paint_box metal1 180.52 271.45 200.48 272.95
    paint_box metal1 180.52 276.0 181.5 276.8
    paint_box metal1 199.5 269.6 200.48 270.6
    paint_box metal2 180.6 271.45 181.4 284.285
    via_stack 180.6 276.05 181.4 276.75 1 2
    via_stack 180.6 271.6 181.4 272.8 1 2
    paint_box metal2 199.6 269.6 200.4 275.35
    via_stack 199.6 273.9 200.4 275.3 1 2
    via_stack 199.6 269.6 200.4 270.6 1 2
    paint_box metal1 199.6 269.6 206 270.8
    paint_box metal2 199.6 269.6 206 270.8

    # q5's tap on its right, to strap g1
    stage1_tap 187.25 280.4 187.55 285.4
    paint_box metal1 187.0 283.0 203 284.0
    paint_box metal1 202 269.6 203 284.0

    # vb1: q5's collector, rb5a and rb1 onto the trunk down to the hand-off box
    paint_box metal1 180.225 280.6 183.925 282.48
    paint_box metal1 183.0 277.5 183.9 282.48
    paint_box metal1 183.0 277.5 197.5 278.5
    via_stack 197 277.3 201 279.5 1 4
    paint_box metal4 197 40 201 289.9
    paint_box metal4 191 287.5 201 289.9
    via_stack 197 40.5 201 45.5 3 4

    # vs1: rs1 from vcc, rsh1 from c2, cs1 to ground
    stage1_cap cs1 $cs1_size 189.6 220.6
    paint_box metal5 205 208 210 233
    via_stack 206.5 208 210 233 1 5
    stage1_res rs1 rppd $rs1_size 185 239.0
    stage1_res rsh1 rppd $rsh1_size 184.0 246.5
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

# a failed step must stop the build, not leave a partial drawing
if {[catch {
    draw_stage1
    select top cell
    gds write [file join $out lna_core.magic.gds]
} message]} {
    puts stderr "lna_core: $message"
    exit 1
}
quit -noprompt
