# HELPERS

set layout_dir build/layout
file mkdir $layout_dir

proc um {value} {
    return [format %.3fum $value]
}

proc set_box {llx lly urx ury} {
    box values [um $llx] [um $lly] [um $urx] [um $ury]
}

proc rect {layer llx lly urx ury} {
    set_box $llx $lly $urx $ury
    paint $layer
}

# Straight wire between two centre points
proc segment {layer x1 y1 x2 y2 {width 0.3}} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
        [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
}

# Bounding box in um of the given layers in the edit cell
proc extent {layers} {
    box values -1000um -1000um 1000um 1000um
    select clear
    select area $layers
    set bbox [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $bbox
}

# Draw one kit device into its own cell. The terminal extents of a MOS device
# or a res_high_po are kept in terminal(CELL,KEY) for the wires that land on it.
proc device {cell type args} {
    cellname create $cell
    load $cell
    box values 0 0 0 0
    set params [sky130::sky130_fd_pr__${type}_defaults]
    foreach {key value} $args {
        dict set params $key $value
    }
    sky130::sky130_fd_pr__${type}_draw $params
    if {[string match *fet* $type]} {
        set ::terminal($cell,fingers) [dict get $params nf]
        foreach {key layers} {channel nfet,nfetlvt,pfet,pfetlvt contact ndc,pdc gate pc} {
            set ::terminal($cell,$key) [extent $layers]
        }
        if {[dict get $params guard]} {
            set ::terminal($cell,ring) [extent psd,nsd]
        }
    } elseif {[string match res_high_po* $type]} {
        set ::terminal($cell,head) [extent xpc]
    }
    cellname filepath $cell $::layout_dir
    save
}

# Place a device cell by its origin, optionally rotated
proc place {cell name x y {orientation ""}} {
    set_box $x $y $x $y
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    if {[lindex [what -list] 2] eq ""} {
        error "$cell could not be placed"
    }
    identify $name
}

# x of diffusion contact k, counted from the left, of a MOS cell placed at x
proc strip {cell x k} {
    lassign $::terminal($cell,contact) x1 y1 x2 y2
    set step [expr {($x2 - $x1 - 0.17) / $::terminal($cell,fingers)}]
    return [expr {$x + $x1 + 0.085 + $k * $step}]
}

# Terminal y of a MOS cell placed at y: bottom, middle and top of the
# diffusion contacts, and the centre of the gate contact
proc levels {cell y} {
    lassign $::terminal($cell,channel) x1 y1 x2 y2
    lassign $::terminal($cell,gate) gate_x1 gate_y1 gate_x2 gate_y2
    return [list [expr {$y + $y1}] [expr {$y + ($y1 + $y2) / 2.0}] [expr {$y + $y2}] \
        [expr {$y + ($gate_y1 + $gate_y2) / 2.0}]]
}

proc channel_x {cell x} {
    lassign $::terminal($cell,channel) x1 y1 x2 y2
    return [expr {$x + ($x1 + $x2) / 2.0}]
}

# Diffusion edges of a MOS cell placed at x
proc diff_x {cell x} {
    lassign $::terminal($cell,contact) x1 y1 x2 y2
    return [list [expr {$x + $x1 - 0.06}] [expr {$x + $x2 + 0.06}]]
}

# Via stack centred on a point, with a pad of every metal it reaches
proc via {x y from to} {
    set stack {li m1 m2 m3 m4}
    set cuts {mcon 0.17 via1 0.26 via2 0.28 via3 0.32}
    set pads {m1 0.36 m2 0.36 m3 0.5 m4 0.5}
    set first [lsearch $stack $from]
    set last [lsearch $stack $to]
    for {set index $first} {$index < $last} {incr index} {
        set layer [lindex $stack [expr {$index + 1}]]
        set pad [expr {[dict get $pads $layer] / 2.0}]
        rect $layer [expr {$x - $pad}] [expr {$y - $pad}] [expr {$x + $pad}] [expr {$y + $pad}]
        set cut [lindex $cuts [expr {2 * $index}]]
        set half [expr {[lindex $cuts [expr {2 * $index + 1}]] / 2.0}]
        set_box [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
        sky130::${cut}_draw
    }
}

# Label on a small box of the net's layer, made a port unless port is 0
proc pin {name layer x y {port 1}} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    label $name c $layer
    if {$port} {
        port make
    }
}

# Tap ring on the contact centre line, with li and metal1 all round
proc guard_ring {type llx lly urx ury} {
    if {$type eq "p"} {
        set tap {plus_diff_type psd plus_contact_type psc sub_type psub}
    } else {
        set tap {plus_diff_type nsd plus_contact_type nsc sub_type nwell}
    }
    set x [expr {($llx + $urx) / 2.0}]
    set y [expr {($lly + $ury) / 2.0}]
    set_box $x $y $x $y
    sky130::guard_ring [expr {$urx - $llx}] [expr {$ury - $lly}] [dict merge $sky130::ruleset $tap]

    # Metal1 all round. The kit's own side vias come closer than mcon spacing at the
    # corners, so these mcon strips stop short of them.
    foreach {x1 y1 x2 y2} [list $llx $lly $urx $lly  $llx $ury $urx $ury  $llx $lly $llx $ury  $urx $lly $urx $ury] {
        segment m1 $x1 $y1 $x2 $y2 0.23
        if {$y1 == $y2} {
            set_box [expr {$x1 + 0.35}] [expr {$y1 - 0.085}] [expr {$x2 - 0.35}] [expr {$y2 + 0.085}]
        } else {
            set_box [expr {$x1 - 0.085}] [expr {$y1 + 0.35}] [expr {$x2 + 0.085}] [expr {$y2 - 0.35}]
        }
        sky130::mcon_draw
    }
}

# Run one cell's block into a fresh cell and save it, stopping Magic on any error
proc draw {cell body} {
    foreach file [glob -nocomplain $::layout_dir/${cell}.mag $::layout_dir/${cell}_*.mag] {
        file delete $file
    }
    if {[catch {
        uplevel #0 $body
        load $cell
        cellname filepath $cell $::layout_dir
        save
    } message]} {
        puts stderr "error: $cell: $message"
        exit 1
    }
}

# ZTC_RES

# The array pitch is 2.0 um, the same as the drop resistors of ztc_core beside it.
# The trim pieces continue the array after the generic pair, and the switch row
# stands under them inside the same ring, one switch below each bit's pieces.
array set res {
    pitch 2.0
    length 17.73
    ring_y 12.13
    tap_y -12.13
    generic_x 20.5
    trim_x 25.0
    switch_x 24.4
    switch_pitch 4.6
    switch_y -18.6
    upper_y -13.0
    lower_y -25.0
    ring_y1 -26.2
    port_y -27.0
}

# Trim pieces in array order: name, bit, length
set res(trim) {
    RT6A 6 11.40  RT6B 6 11.40  RT6C 6 11.40  RT6D 6 11.40
    RT5A 5 11.40  RT5B 5 11.40  RT4 4 11.40  RT3 3 5.15  RT2 2 2.02
    RT1A 1 2.05  RT1B 1 2.05  RT0A 0 1.29  RT0B 0 1.29  RT0C 0 1.29
}

# Head centre of a res_high_po cell, from its xpc extent
proc res_head {cell} {
    return [expr {[lindex $::terminal($cell,head) 3] - 1.08}]
}

proc res_piece_cell {length} {
    return ztc_res_t[string map {. p} $length]
}

proc res_devices {} {
    global res
    device ztc_res_high res_high_po_0p69 l $res(length) guard 0
    device ztc_res_generic res_generic_po w 0.33 l 10 guard 0
    foreach length [lsort -unique [lmap {name bit length} $res(trim) {set length}]] {
        device [res_piece_cell $length] res_high_po_0p69 l $length guard 0
    }
    device ztc_res_switch nfet_01v8 w 10 l 0.15 nf 6 guard 0 viagate 0 ;# W = 60 in six fingers
    cellname create ztc_res
    load ztc_res

    # Every segment and both dummies in one orientation, so that each sees the same heads and neighbours
    set names {RDUM1 R1 R2 R3 R4 R5 R6 R7 R8 R9}
    for {set index 0} {$index < [llength $names]} {incr index} {
        place ztc_res_high [lindex $names $index] [expr {$index * $res(pitch)}] 0
    }
    place ztc_res_generic R10 $res(generic_x) -3.0
    place ztc_res_generic R11 [expr {$res(generic_x) + $res(pitch)}] -3.0
    set x $res(trim_x)
    foreach {name bit length} $res(trim) {
        place [res_piece_cell $length] $name $x 0
        set res(x,$name) $x
        set x [expr {$x + $res(pitch)}]
    }
    set res(dummy2_x) $x
    place ztc_res_high RDUM2 $x 0
    set res(ring_x2) [expr {$x + 1.8}]

    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set res(switch,$bit) [expr {$res(switch_x) + (6 - $bit) * $res(switch_pitch)}]
        place ztc_res_switch MT$bit $res(switch,$bit) $res(switch_y)
    }
}

proc res_serpentine {} {
    global res
    set head [res_head ztc_res_high]

    # Joins between neighbouring heads, alternating bottom and top
    for {set node 1} {$node <= 8} {incr node} {
        set x [expr {$node * $res(pitch)}]
        set y [expr {$node % 2 ? -$head : $head}]
        segment m1 $x $y [expr {$x + $res(pitch)}] $y 0.6
        pin N$node m1 [expr {$x + $res(pitch) / 2.0}] $y 0
    }

    # R9 to the generic pair and the pair to the first trim piece
    set g1 $res(generic_x)
    set g2 [expr {$g1 + $res(pitch)}]
    segment m1 18.0 -$head $g1 -$head 0.6
    segment m1 $g1 -$head $g1 -9.6 0.3
    pin N9 m1 19.0 -$head 0
    segment m1 $g1 3.0 $g2 3.0 0.6
    pin N10 m1 [expr {$g1 + 1.0}] 3.0 0

    # Trim pieces: series pieces alternate bottom and top, parallel pieces share both heads
    set t6 $res(x,RT6A)
    segment m1 $g2 -9.6 $t6 -9.6 0.6
    segment m1 $t6 -9.6 $t6 [expr {-[res_head [res_piece_cell 11.40]]}] 0.3
    set big [res_head [res_piece_cell 11.40]]
    foreach {left right y node} [list RT6A RT6B $big B6A  RT6B RT6C -$big B6B  RT6C RT6D $big B6C \
                                     RT6D RT5A -$big B5  RT5A RT5B $big B5A  RT5B RT4 -$big B4] {
        segment m1 $res(x,$left) $y $res(x,$right) $y 0.6
        pin $node m1 [expr {($res(x,$left) + $res(x,$right)) / 2.0}] $y 0
    }

    # Shorter pieces: the wire runs at the longer piece's head and drops onto the shorter one outside its body
    set h3 [res_head [res_piece_cell 5.15]]
    set h2 [res_head [res_piece_cell 2.02]]
    set h1 [res_head [res_piece_cell 2.05]]
    set h0 [res_head [res_piece_cell 1.29]]
    segment m1 $res(x,RT4) $big $res(x,RT3) $big 0.6
    segment m1 $res(x,RT3) $big $res(x,RT3) $h3 0.3
    segment m1 $res(x,RT3) -$h3 $res(x,RT2) -$h3 0.6
    segment m1 $res(x,RT2) -$h3 $res(x,RT2) -$h2 0.3
    segment m1 $res(x,RT2) $h1 $res(x,RT1B) $h1 0.6
    segment m1 $res(x,RT1A) -$h1 $res(x,RT0A) -$h1 0.6
    segment m1 $res(x,RT0A) -$h1 $res(x,RT0A) -$h0 0.3
    segment m1 $res(x,RT0A) -$h0 $res(x,RT0C) -$h0 0.6
    segment m1 $res(x,RT0A) $h0 52.0 $h0 0.6
    foreach {node x y} [list B3 [expr {$res(x,RT4) + 1.0}] $big  B2 [expr {$res(x,RT3) + 1.0}] -$h3 \
                            B1 [expr {$res(x,RT1A) + 1.0}] $h1  B0 [expr {$res(x,RT1B) + 1.0}] -$h1] {
        pin $node m1 $x $y 0
    }

    # Dummy heads tied to the ring and the tap bar
    foreach x [list 0.0 $res(dummy2_x)] {
        foreach side {1 -1} {
            segment m1 $x [expr {$side * $head}] $x [expr {$side * 11.95}] 0.59
        }
    }

    # Drops on metal3 from each trim node to its switch bar: node, x, y on the array, bar
    set res(drops) [list \
        B6 $t6 -9.6 upper \
        B5 30.4 -$big lower \
        B4 $res(x,RT5B) -$big upper \
        B3 38.5 $big lower \
        B2 40.0 -$h3 upper \
        B1 44.0 $h1 lower \
        B0 46.0 -$h1 upper \
        BOT 52.0 $h0 lower]
    segment m1 30.4 -$big $res(x,RT6D) -$big 0.6
}

# Seven switches in a row under the trim pieces. Each switch's odd strips go up to
# an upper bar and its even strips down to a lower bar, and neighbouring switches
# share a bar: upper B6, B4 B4, B2 B2, B0 B0 and lower B5 B5, B3 B3, B1 B1, BOT.
proc res_switches {} {
    global res
    set cell ztc_res_switch
    lassign [levels $cell $res(switch_y)] bottom middle top
    set gate_y [expr {$bottom - 0.18}]
    set fingers $::terminal($cell,fingers)
    lassign $::terminal($cell,gate) gate_x1 gate_y1 gate_x2 gate_y2

    set upper {6 B6 5 B4 4 B4 3 B2 2 B2 1 B0 0 B0}
    set lower {6 B5 5 B5 4 B3 3 B3 2 B1 1 B1 0 BOT}
    for {set bit 6} {$bit >= 0} {incr bit -1} {
        set x $res(switch,$bit)
        for {set k 0} {$k <= $fingers} {incr k} {
            set stripe [strip $cell $x $k]
            if {$k % 2} {
                segment m1 $stripe $top $stripe $res(upper_y) 0.23
                via $stripe $res(upper_y) m1 m2
                lappend res(reach,[dict get $upper $bit]) $stripe
            } else {
                segment m1 $stripe $bottom $stripe $res(lower_y) 0.23
                via $stripe $res(lower_y) m1 m2
                lappend res(reach,[dict get $lower $bit]) $stripe
            }
        }

        # At L = 0.15 the kit's generator contacts the fingers at the top and the
        # bottom in turn. Poly bars clear of the diffusion join every finger at both
        # ends, and one poly contact left of the device takes the gate down to its via.
        set gate_x [expr {$x - 1.9}]
        set via_y [expr {$gate_y - 0.5}]
        foreach {y1 y2} [list [expr {$top + 0.1}] [expr {$top + 0.44}] [expr {$bottom - 0.44}] [expr {$bottom - 0.1}]] {
            rect poly [expr {$x + $gate_x1}] $y1 [expr {$x + $gate_x2}] $y2
        }
        rect poly [expr {$gate_x - 0.165}] [expr {$gate_y - 0.165}] [expr {$x + $gate_x1}] [expr {$bottom - 0.1}]
        rect poly [expr {$gate_x - 0.165}] [expr {$gate_y - 0.165}] [expr {$gate_x + 0.165}] [expr {$gate_y + 0.165}]
        rect pc [expr {$gate_x - 0.085}] [expr {$gate_y - 0.085}] [expr {$gate_x + 0.085}] [expr {$gate_y + 0.085}]
        rect li [expr {$gate_x - 0.085}] [expr {$gate_y - 0.165}] [expr {$gate_x + 0.085}] [expr {$gate_y + 0.165}]
        segment li $gate_x $gate_y $gate_x $via_y 0.17
        via $gate_x $via_y li m3
        segment m3 $gate_x $via_y $gate_x $res(port_y) 0.3
        pin T$bit m3 $gate_x $res(port_y)
    }

    # Node drops land on their bars, which stretch to reach them
    foreach {node x y bar} $res(drops) {
        lappend res(reach,$node) $x
        via $x $y m1 m3
        segment m3 $x $y $x $res(${bar}_y) 0.3
        via $x $res(${bar}_y) m2 m3
    }
    foreach {node bar} {B6 upper B4 upper B2 upper B0 upper B5 lower B3 lower B1 lower BOT lower} {
        set reach $res(reach,$node)
        segment m2 [tcl::mathfunc::min {*}$reach] $res(${bar}_y) [tcl::mathfunc::max {*}$reach] $res(${bar}_y) 0.36
    }
}

proc res_ports {} {
    global res
    set head [res_head ztc_res_high]
    guard_ring p -1.3 $res(ring_y1) $res(ring_x2) $res(ring_y)

    # Tap bar between the array and the switch row, joined to the ring on metal1
    segment m1 -1.3 $res(tap_y) $res(ring_x2) $res(tap_y) 0.23
    set_box 0.6 [expr {$res(tap_y) - 0.085}] [expr {$res(ring_x2) - 0.6}] [expr {$res(tap_y) + 0.085}]
    sky130::subconn_draw
    set_box 0.8 [expr {$res(tap_y) - 0.085}] [expr {$res(ring_x2) - 0.8}] [expr {$res(tap_y) + 0.085}]
    sky130::mcon_draw

    # TOP leaves the ring on metal2 at the top, BOT at the bottom
    via 2.0 $head m1 m2
    segment m2 2.0 $head 2.0 13.2 0.36
    pin TOP m2 2.0 13.2
    set bot_x [tcl::mathfunc::max {*}$res(reach,BOT)]
    segment m2 $bot_x $res(lower_y) $bot_x $res(port_y) 0.36
    pin BOT m2 $bot_x $res(port_y)
    pin VSS m1 -1.3 0.0
}

draw ztc_res {
    res_devices
    res_serpentine
    res_switches
    res_ports
}

# ZTC_OPAMP

# Columns of the input pair and of the loads above it, the rows in y, the
# degeneration rows under the bias row (res_*), the points where wires land on
# the resistor heads (r1_head) and on the capacitor's plates (c1_bottom, c1_top),
# and the metal3 risers of s1, the tail and s2 at the left end (s1_x, tail_x, s2_x)
array set opamp {
    pitch 9.6
    pair_y 5.175
    pair_gate 2.9
    inn 2.2
    s1 1.5
    s2 0.8
    tail 0.1
    drive 0.1
    bias_gate -0.6
    vss_bar -7.9
    res_x 37.0
    res_y -10.0
    res_pitch 2.0
    res_head 36.0
    nring_bottom -21.3
    pair_drain 7.975
    nring_top 8.725
    stage1 9.7
    pring_bottom 10.725
    load_drain 11.475
    load_gate 12.275
    load_y 14.095
    pring_top 17.8
    left -5.2
    nring_right 75.0
    pring_right 57.8
    port_x -6.4
    s1_x -0.5
    tail_x -1.5
    s2_x -2.5
    bias_left 2.0
    bias_space 1.0
    m5_x 55.5
    r1_x 45.0
    r1_y -23.5
    r1_head 48.5
    c1_x 99.0
    c1_y -0.5
    c1_bottom -21.4
    c1_top -21.0
    pd_gate -3.0
    pdb -2.4
    out_hop -1.375
    well_x1 56.4
    well_x2 67.6
    well_y1 -4.6
    well_y2 -1.8
    vdd_link 57.0
    su_gate -4.0
    msk_x 70.0
}

proc opamp_devices {} {
    global opamp
    device ztc_opamp_pair nfet_01v8_lvt w 4 l 8 guard 0 viagate 0
    device ztc_opamp_load pfet_01v8_lvt w 3 l 8 guard 0 viagate 0
    device ztc_opamp_m5 pfet_01v8_lvt w 2 l 1 guard 0 viagate 0
    device ztc_opamp_m6 nfet_01v8 w 6 l 1 nf 15 guard 0 viagate 0 ;# W = 90
    device ztc_opamp_m7 nfet_01v8 w 6 l 1 nf 4 guard 0 viagate 0 ;# W = 24
    device ztc_opamp_m8 nfet_01v8 w 6 l 1 nf 5 guard 0 viagate 0 ;# W = 30
    device ztc_opamp_mn nfet_01v8 w 1 l 1 guard 0 viagate 0
    device ztc_opamp_rs res_high_po_0p69 l 70 guard 0
    device ztc_opamp_r1 res_high_po_0p69 l 95
    device ztc_opamp_c1 cap_mim_m3_1 w 42 l 42
    device ztc_opamp_pdn nfet_01v8 w 0.42 l 1 guard 0 viagate 0 botc 0
    device ztc_opamp_pdp pfet_01v8 w 0.42 l 1 guard 0 viagate 0 botc 0
    device ztc_opamp_msk nfet_01v8 w 2 l 1 guard 0 viagate 0 botc 0
    cellname create ztc_opamp
    load ztc_opamp
}

# Input pair M1 (A) and M2 (B), each in two halves of W = 4 placed ABBA between two
# dummies, so that both devices share one centroid and see the same neighbours.
# The M1 halves meet on s1 and the M2 halves on s2.
proc opamp_pair {} {
    global opamp
    set names {DUMMY_N1 M1A M2A M2B M1B DUMMY_N2}
    lassign [levels ztc_opamp_pair $opamp(pair_y)] bottom middle top
    for {set column 0} {$column < 6} {incr column} {
        set x [expr {$column * $opamp(pitch)}]
        set drain [strip ztc_opamp_pair $x 0]
        set source [strip ztc_opamp_pair $x 1]
        place ztc_opamp_pair [lindex $names $column] $x $opamp(pair_y)

        if {$column == 0 || $column == 5} {
            via $x $opamp(pair_gate) li m1
            segment m1 $drain $opamp(pair_gate) $source $opamp(pair_gate)
            segment m1 $drain $bottom $drain $opamp(pair_gate) 0.23
            segment m1 $source $bottom $source $opamp(pair_gate) 0.23
            continue
        }

        # Drains up to the loads, sources down to their own side
        set side [expr {$column == 1 || $column == 4 ? "s1" : "s2"}]
        segment m1 $drain $top $drain $opamp(pair_drain) 0.23
        via $drain $opamp(pair_drain) m1 m2
        segment m1 $source $bottom $source $opamp($side) 0.23
        via $source $opamp($side) m1 m2

        if {$side eq "s1"} {
            via $x $opamp(pair_gate) li m2
        } else {
            via $x $opamp(pair_gate) li m1
            segment m1 $x $opamp(pair_gate) $x $opamp(inn)
            via $x $opamp(inn) m1 m2
        }
    }

    # Dummies to the ring
    segment m1 [strip ztc_opamp_pair 0 0] $opamp(pair_y) $opamp(left) $opamp(pair_y)
    segment m1 [strip ztc_opamp_pair [expr {5 * $opamp(pitch)}] 1] $opamp(pair_y) $opamp(nring_right) $opamp(pair_y)

    segment m2 $opamp(port_x) $opamp(pair_gate) [expr {4 * $opamp(pitch)}] $opamp(pair_gate) 0.36
    segment m2 $opamp(port_x) $opamp(inn) [expr {3 * $opamp(pitch)}] $opamp(inn) 0.36
    segment m2 $opamp(s1_x) $opamp(s1) [strip ztc_opamp_pair [expr {4 * $opamp(pitch)}] 1] $opamp(s1) 0.36
    segment m2 $opamp(s2_x) $opamp(s2) [strip ztc_opamp_pair [expr {3 * $opamp(pitch)}] 1] $opamp(s2) 0.36
}

# Loads M4 (A) and M3 (B) in the same ABBA columns, each half above the pair half
# that it loads, so that every drain is one straight metal2 line
proc opamp_loads {} {
    global opamp
    set names {DUMMY_P1 M4A M3A M3B M4B DUMMY_P2}
    lassign [levels ztc_opamp_load $opamp(load_y)] bottom middle top
    for {set column 0} {$column < 6} {incr column} {
        set x [expr {$column * $opamp(pitch)}]
        set drain [strip ztc_opamp_load $x 0]
        set source [strip ztc_opamp_load $x 1]
        place ztc_opamp_load [lindex $names $column] $x $opamp(load_y)
        segment m1 $source $top $source $opamp(pring_top) 0.23

        if {$column == 0 || $column == 5} {
            segment m1 $drain $top $drain $opamp(pring_top) 0.23
            via $x $opamp(load_gate) li m1
            segment m1 $drain $opamp(load_gate) $source $opamp(load_gate)
            segment m1 $drain $bottom $drain $opamp(load_gate) 0.23
            segment m1 $source $bottom $source $opamp(load_gate) 0.23
            continue
        }

        via $x $opamp(load_gate) li m2
        if {$column == 1 || $column == 4} {
            segment m1 $drain $bottom $drain $opamp(load_drain) 0.23
            via $drain $opamp(load_drain) m1 m2
            segment m2 $drain $opamp(load_drain) $drain $opamp(pair_drain) 0.36
            via $drain $opamp(stage1) m2 m3
        } else {
            segment m1 $drain $bottom $drain $opamp(load_gate) 0.23
            via $drain $opamp(load_gate) m1 m2
            segment m2 $drain $opamp(load_gate) $drain $opamp(pair_drain) 0.36
        }
    }
    segment m2 [expr {$opamp(pitch) - 0.2}] $opamp(load_gate) [expr {4 * $opamp(pitch) + 0.2}] $opamp(load_gate) 0.36
}

# Bias row: M7 and M6 either side of the bias diode M8, all at one length and
# orientation, and MN beside M6. Every top gate contact sits on the IBIAS line
# and every source runs down to the VSS bar above the degeneration rows.
proc opamp_bias {} {
    global opamp
    set gate $opamp(bias_gate)
    set edge $opamp(bias_left)
    foreach name {M7 M8 M6 MN} {
        set cell ztc_opamp_[string tolower $name]
        lassign [diff_x $cell 0] diff_x1 diff_x2
        lassign $::terminal($cell,gate) gate_x1 gate_y1 gate_x2 gate_y2
        set x [expr {$edge - $diff_x1}]
        set y [expr {$gate - $gate_y2 + 0.085}]
        set edge [expr {$x + $diff_x2 + $opamp(bias_space)}]
        set opamp([string tolower $name]_x) $x
        lassign [levels $cell $y] bottom middle top
        place $cell $name $x $y

        # One gate bar across the fingers, its via between the first two contacts
        set gate_via [expr {([strip $cell $x 0] + [strip $cell $x 1]) / 2.0}]
        segment li [expr {$x + $gate_x1}] $gate [expr {$x + $gate_x2}] $gate 0.17
        via $gate_via $gate li [expr {$name eq "MN" ? "m1" : "m2"}]

        for {set k 0} {$k <= $::terminal($cell,fingers)} {incr k} {
            set stripe [strip $cell $x $k]
            if {$k % 2} {
                segment m1 $stripe $bottom $stripe $opamp(vss_bar) 0.23
            } elseif {$name eq "M7"} {
                segment m1 $stripe $top $stripe $opamp(tail) 0.23
                via $stripe $opamp(tail) m1 m2
            } elseif {$name eq "M8"} {
                segment m1 $stripe $top $stripe $gate 0.23
                via $stripe $gate m1 m2
            } elseif {$name eq "M6"} {
                segment m1 $stripe $top $stripe $opamp(drive) 0.23
            } else {
                set opamp(out) [list $stripe $y]
            }
        }
        if {$name eq "MN"} {
            segment m1 $gate_via $gate $gate_via $opamp(drive) 0.23
            set opamp(mn_gate) $gate_via
        } elseif {$name eq "M6"} {
            set opamp(m6_gate) $gate_via
        }
    }

    # Tail onto the M7 drains, drive bar from the M6 drains to the MN gate
    set m7_last [strip ztc_opamp_m7 $opamp(m7_x) $::terminal(ztc_opamp_m7,fingers)]
    segment m2 $opamp(tail_x) $opamp(tail) $m7_last $opamp(tail) 0.36
    segment m1 [strip ztc_opamp_m6 $opamp(m6_x) 0] $opamp(drive) $opamp(mn_gate) $opamp(drive)
    segment m2 $opamp(port_x) $gate $opamp(m6_gate) $gate 0.36
    segment m1 $opamp(left) $opamp(vss_bar) $opamp(nring_right) $opamp(vss_bar)

    # The ring alone leaves the middle of the bias row out of latch-up reach
    # (LU.2), so the VSS bar also carries a p+ tap along its length.
    set tap_x1 [expr {$opamp(left) + 0.6}]
    set tap_x2 [expr {$opamp(nring_right) - 0.6}]
    set_box $tap_x1 [expr {$opamp(vss_bar) - 0.085}] $tap_x2 [expr {$opamp(vss_bar) + 0.085}]
    sky130::subconn_draw
    set_box [expr {$tap_x1 + 0.2}] [expr {$opamp(vss_bar) - 0.085}] [expr {$tap_x2 - 0.2}] [expr {$opamp(vss_bar) + 0.085}]
    sky130::mcon_draw
}

# Degeneration rows under the bias row, one orientation and one pitch, with
# a dummy above and below. Each side's two segments join at the right-hand
# heads. s1, the tail and s2 come down on metal3 to the left-hand heads.
proc opamp_degeneration {} {
    global opamp
    set names {RDUM1 RS1A RS1B RS2B RS2A RDUM2}
    set left [expr {$opamp(res_x) - $opamp(res_head)}]
    set right [expr {$opamp(res_x) + $opamp(res_head)}]
    for {set row 0} {$row < 6} {incr row} {
        set y($row) [expr {$opamp(res_y) - $row * $opamp(res_pitch)}]
        place ztc_opamp_rs [lindex $names $row] $opamp(res_x) $y($row) 90
    }

    segment m1 $right $y(1) $right $y(2) 0.6
    segment m1 $right $y(3) $right $y(4) 0.6
    segment m1 $left $y(2) $left $y(3) 0.6

    # Dummy heads to VSS
    foreach x [list $left $right] {
        segment m1 $x $y(0) $x $opamp(vss_bar) 0.59
        segment m1 $x $y(5) $x $opamp(nring_bottom) 0.59
    }

    foreach {side row} {s1 1 tail 2 s2 4} {
        set x $opamp(${side}_x)
        segment m1 $x $y($row) $left $y($row) 0.6
        via $x $y($row) m1 m3
        segment m3 $x $y($row) $x $opamp($side) 0.4
        via $x $opamp($side) m2 m3
    }
}

# M5 drives the capacitor's bottom plate. Its drain via sits clear of the
# stage1 riser that comes up to its gate.
proc opamp_second_stage {} {
    global opamp
    set cell ztc_opamp_m5
    set x $opamp(m5_x)
    set gate $opamp(load_gate)
    lassign $::terminal($cell,gate) gate_x1 gate_y1 gate_x2 gate_y2
    set y [expr {$gate - $gate_y1 - 0.085}]
    lassign [levels $cell $y] bottom middle top
    set source [strip $cell $x 0]
    set drain [strip $cell $x 1]
    set bar [expr {$gate - 0.75}]
    set hop [expr {$x + 1.5}]
    place $cell M5 $x $y

    segment m1 $source $top $source $opamp(pring_top) 0.23
    segment m1 $drain $bottom $drain $bar 0.23
    segment m1 $drain $bar $hop $bar

    via $x $gate li m3
    segment m3 $x $opamp(stage1) $x $gate 0.4
    via $hop $bar m1 m3
    segment m3 $hop $bar [expr {$opamp(c1_x) + $opamp(c1_bottom)}] $bar 0.4
}

# Nulling resistor from stage1 to the top plate, bottom plate on drive. R1 is too long for
# the space beside C1 and runs below the whole cell. Its zero head meets the top plate from
# underneath and sits low enough to keep the MiM spacing of capm.11 and capm.2b.
proc opamp_compensation {} {
    global opamp
    place ztc_opamp_r1 R1 $opamp(r1_x) $opamp(r1_y) 90
    place ztc_opamp_c1 C1 $opamp(c1_x) $opamp(c1_y)
    set stage1_head [expr {$opamp(r1_x) - $opamp(r1_head)}]
    set zero_head [expr {$opamp(r1_x) + $opamp(r1_head)}]
    set drain [strip ztc_opamp_m6 $opamp(m6_x) [expr {$::terminal(ztc_opamp_m6,fingers) - 1}]]

    via $stage1_head $opamp(r1_y) m1 m3
    segment m3 $stage1_head $opamp(r1_y) $stage1_head $opamp(stage1) 0.4
    segment m3 $stage1_head $opamp(stage1) $opamp(m5_x) $opamp(stage1) 0.4
    via $zero_head $opamp(r1_y) m1 m4
    segment m4 $zero_head $opamp(r1_y) $zero_head [expr {$opamp(c1_y) + $opamp(c1_top)}] 0.5
    via $drain $opamp(drive) m1 m3
    segment m3 $drain $opamp(drive) [expr {$opamp(c1_x) + $opamp(c1_bottom)}] $opamp(drive) 0.4

    # The resistor's own ring joins the NMOS ring
    segment li 20.0 [expr {$opamp(r1_y) + 0.91}] 20.0 $opamp(nring_bottom) 0.5
}

# Power-down switches in one row with their gate contacts on the PD line
# (metal4): MPB and MPT left of M7 under the IBIAS and tail lines, MPD and
# MNI right of MN, and MPI, MPG and MPS in an n-well of their own. The metal3
# risers of stage1, s2, the tail and s1 leave no room for a via at MPB, so
# its gate reaches the line through that of MPT on metal2. PDB runs on
# metal2 above the row, OUT on metal3 to the drain of MN, and stage1 rises
# on metal2 to its metal3 line. MSK, the wake-up pull-down of stage1, sits
# right of the well on an SU line of its own.
proc opamp_switch {cell name x {gate ""}} {
    global opamp
    if {$gate eq ""} {
        set gate $opamp(pd_gate)
    }
    lassign $::terminal($cell,gate) gate_x1 gate_y1 gate_x2 gate_y2
    set y [expr {$gate - ($gate_y1 + $gate_y2) / 2.0}]
    place $cell $name $x $y
    return [levels $cell $y]
}

proc opamp_powerdown {} {
    global opamp
    set gate $opamp(pd_gate)

    # NMOS: sources to the VSS bar, drains up to their nets
    foreach {name x net} {MPB -3.0 IBIAS MPT 0.4 tail MPD 41.0 drive MNI 44.5 PDB} {
        lassign [opamp_switch ztc_opamp_pdn $name $x] bottom middle top
        set source [strip ztc_opamp_pdn $x 0]
        set drain [strip ztc_opamp_pdn $x 1]
        segment m1 $source $bottom $source $opamp(vss_bar) 0.23
        switch $net {
            IBIAS {
                segment m1 $drain $top $drain $opamp(bias_gate) 0.23
                via $drain $opamp(bias_gate) m1 m2
                via $x $gate li m2
                segment m2 $x $gate 0.4 $gate 0.36
                continue
            }
            tail {
                segment m1 $drain $top $drain $opamp(tail) 0.23
                via $drain $opamp(tail) m1 m2
            }
            drive {
                segment m1 $drain $top $drain $opamp(drive) 0.23
                via $drain $opamp(drive) m1 m3
            }
            PDB {
                segment m1 $drain $top $drain $opamp(pdb) 0.23
                via $drain $opamp(pdb) m1 m2
                set pdb_x1 $drain
            }
        }
        via $x $gate li m4
    }

    # PMOS in their own well: sources to its ring
    foreach {name x} {MPI 58.0 MPG 62.0 MPS 66.0} {
        lassign [opamp_switch ztc_opamp_pdp $name $x] bottom middle top
        set source [strip ztc_opamp_pdp $x 0]
        set drain [strip ztc_opamp_pdp $x 1]
        segment m1 $source $bottom $source $opamp(well_y1) 0.23
        switch $name {
            MPI {
                via $x $gate li m4
                segment m1 $drain $top $drain $opamp(pdb) 0.23
                via $drain $opamp(pdb) m1 m2
            }
            MPG {
                via $drain $middle m1 m3
                segment m3 $drain $middle $drain $opamp(out_hop) 0.4
                segment m3 $drain $opamp(out_hop) [lindex $opamp(out) 0] $opamp(out_hop) 0.4
                via {*}$opamp(out) m1 m3
            }
            MPS {
                via $drain $middle m1 m2
                segment m2 $drain $middle $drain $opamp(stage1) 0.4
                via $drain $opamp(stage1) m2 m3
                segment m3 $opamp(m5_x) $opamp(stage1) $drain $opamp(stage1) 0.4
            }
        }
        if {$name ne "MPI"} {
            via $x $gate li m1
            segment m1 $x $gate $x $opamp(pdb) 0.23
            via $x $opamp(pdb) m1 m2
            set pdb_x2 $x
        }
    }
    segment m2 $pdb_x1 $opamp(pdb) $pdb_x2 $opamp(pdb) 0.36
    segment m4 $opamp(port_x) $gate 58.0 $gate 0.4

    # MSK right of the well, on its own SU line (metal4) below the PD line
    set x $opamp(msk_x)
    lassign [opamp_switch ztc_opamp_msk MSK $x $opamp(su_gate)] bottom middle top
    set source [strip ztc_opamp_msk $x 0]
    set drain [strip ztc_opamp_msk $x 1]
    segment m1 $source $bottom $source $opamp(vss_bar) 0.23
    via $drain $middle m1 m2
    segment m2 $drain $middle $drain $opamp(stage1) 0.4
    via $drain $opamp(stage1) m2 m3
    segment m3 $opamp(m5_x) $opamp(stage1) $drain $opamp(stage1) 0.4
    via $x $opamp(su_gate) li m4
    segment m4 $opamp(port_x) $opamp(su_gate) $x $opamp(su_gate) 0.4

    # The well's ring takes VDD from the ring of the loads
    guard_ring n $opamp(well_x1) $opamp(well_y1) $opamp(well_x2) $opamp(well_y2)
    rect nwell [expr {$opamp(well_x1) - 0.485}] [expr {$opamp(well_y1) - 0.485}] \
        [expr {$opamp(well_x2) + 0.485}] [expr {$opamp(well_y2) + 0.485}]
    via $opamp(vdd_link) $opamp(well_y2) m1 m2
    segment m2 $opamp(vdd_link) $opamp(well_y2) $opamp(vdd_link) $opamp(pring_bottom) 0.4
    via $opamp(vdd_link) $opamp(pring_bottom) m1 m2
}

proc opamp_rings {} {
    global opamp
    guard_ring p $opamp(left) $opamp(nring_bottom) $opamp(nring_right) $opamp(nring_top)
    guard_ring n $opamp(left) $opamp(pring_bottom) $opamp(pring_right) $opamp(pring_top)
    rect nwell [expr {$opamp(left) - 0.485}] [expr {$opamp(pring_bottom) - 0.485}] \
        [expr {$opamp(pring_right) + 0.485}] [expr {$opamp(pring_top) + 0.485}]
}

proc opamp_ports {} {
    global opamp
    pin VDD m1 $opamp(left) 14.0
    pin VSS m1 $opamp(left) -5.0
    pin INP m2 $opamp(port_x) $opamp(pair_gate)
    pin INN m2 $opamp(port_x) $opamp(inn)
    pin OUT m1 {*}$opamp(out)
    pin IBIAS m2 $opamp(port_x) $opamp(bias_gate)
    pin tail m2 0.5 $opamp(tail) 0
    pin s1 m2 20.0 $opamp(s1) 0
    pin s2 m2 20.0 $opamp(s2) 0
    pin mirror m2 20.0 $opamp(load_gate) 0
    pin stage1 m3 0.0 $opamp(stage1) 0
    pin drive m3 [expr {$opamp(c1_x) + $opamp(c1_bottom) - 1.0}] $opamp(drive) 0
    pin zero m4 [expr {$opamp(r1_x) + $opamp(r1_head)}] [expr {$opamp(r1_y) + 0.5}] 0
    pin PD m4 $opamp(port_x) $opamp(pd_gate)
    pin SU m4 $opamp(port_x) $opamp(su_gate)
    pin PDB m2 50.0 $opamp(pdb) 0
}

draw ztc_opamp {
    opamp_devices
    opamp_pair
    opamp_loads
    opamp_bias
    opamp_degeneration
    opamp_second_stage
    opamp_compensation
    opamp_rings
    opamp_powerdown
    opamp_ports
}

# ZTC_CORE

# The drop resistors stand at the pitch of the ztc_res segments, so that the two
# arrays continue each other in ztc_ref.
array set core {
    rs_pitch 2.0
    unit_space 0.33
    track_pitch 1.5
}

proc core_devices {} {
    device ztc_core_mirror pfet_01v8_lvt w 4 l 2 nf 2 guard 0 botc 0 ;# W = 8 in two fingers
    device ztc_core_mz nfet_01v8 w 4.15 l 12 guard 1 botc 0 viagb 100
    device ztc_core_msu pfet_01v8 w 0.42 l 16 guard 0 botc 0
    device ztc_core_mbf pfet_01v8 w 0.42 l 4 guard 0 botc 0
    device ztc_core_msn nfet_01v8 w 0.42 l 15 guard 0 botc 0
    device ztc_core_mst nfet_01v8 w 0.42 l 1 guard 0 botc 0 ;# also MSD and MZD
    device ztc_core_msp pfet_01v8 w 0.42 l 1 guard 0 botc 0
    device ztc_core_rs res_high_po_0p69 l 16.8 guard 0
    cellname create ztc_core
    load ztc_core
}

# Riser on metal2 from a metal1 terminal at (x, y1) to a metal3 track at y2
proc core_riser {x y1 y2} {
    via $x $y1 m1 m2
    segment m2 $x $y1 $x $y2 0.4
    via $x $y2 m2 m3
}

proc core_row {} {
    global core
    set cell ztc_core_mirror
    lassign $::terminal($cell,gate) gate_x1 gate_y1 gate_x2 gate_y2
    lassign [levels $cell 0] bottom middle top gate
    lassign [diff_x $cell 0] diff_x1 diff_x2
    set pitch [expr {$diff_x2 - $diff_x1 + $core(unit_space)}]
    set core(unit_pitch) $pitch

    # The schematic order is already common-centroid, and the diodes MPM1 to
    # MPM4 go two at each end. The dummies at both ends give every unit the
    # same neighbours.
    set names {MPDUM1 MPM1 MPM2 MPZ1 MPR1 MPO1 MPZ2 MPR2 MPO2 MPC1 MPC2 MPO3 MPR3 MPZ3 MPO4 MPR4 MPZ4 MPM3 MPM4 MPDUM2}
    set last [expr {[llength $names] - 1}]
    for {set i 0} {$i <= $last} {incr i} {
        place $cell [lindex $names $i] [expr {$i * $pitch}] 0
    }

    # Ring, gate bus and tracks
    set core(ring_x1) [expr {$diff_x1 - 0.685}]
    set core(ring_x2) [expr {$last * $pitch + $diff_x2 + 0.685}]
    set core(ring_y1) [expr {$bottom - 0.8}]
    set bus_y1 [expr {$gate_y1 - 0.03}]
    set bus_y2 [expr {$bus_y1 + 0.5}]
    set core(ring_y2) [expr {$bus_y2 + 0.685}]
    set core(bus_y) [expr {($bus_y1 + $bus_y2) / 2.0}]
    set core(track_x1) [expr {$core(ring_x1) + 0.5}]
    foreach leg {Z R O C SU} index {0 1 2 3 4} {
        set core(track,$leg) [expr {$core(ring_y1) - 1.3 - $index * $core(track_pitch)}]
    }

    # Sources to the ring, drains down across all four tracks so that
    # every unit carries the same riser. The diodes keep theirs off the
    # tracks and take the drain up to the gate bus.
    set legs {DUM M M Z R O Z R O C C O R Z O R Z M M DUM}
    for {set i 0} {$i <= $last} {incr i} {
        set x [expr {$i * $pitch}]
        set leg [lindex $legs $i]
        foreach k {0 2} {
            set source [strip $cell $x $k]
            segment m1 $source $core(ring_y1) $source $bottom 0.23
        }
        set drain [strip $cell $x 1]
        if {$leg eq "DUM"} {
            segment m1 $drain $core(ring_y1) $drain $bottom 0.23
            foreach k {0 1 2} {
                set contact [strip $cell $x $k]
                segment m1 $contact $top $contact $gate 0.23
            }
            segment m1 [strip $cell $x 0] $gate [strip $cell $x 2] $gate 0.23
            continue
        }
        via $drain $middle m1 m2
        segment m2 $drain [expr {$top - 0.25}] $drain [expr {$core(track,C) - 0.05}] 0.4
        if {$leg eq "M"} {
            segment m1 $drain $top $drain $gate 0.23
            continue
        }
        via $drain $core(track,$leg) m2 m3
        lappend core(reach,$leg) $drain
    }

    # Neighbouring sources joined at the ring
    for {set i 0} {$i < $last} {incr i} {
        rect m1 [expr {[strip $cell [expr {$i * $pitch}] 2] - 0.115}] $core(ring_y1) \
            [expr {[strip $cell [expr {($i + 1) * $pitch}] 0] + 0.115}] $bottom
    }

    # Gate bus, taken over the right dummy to the PG drop outside the ring
    set core(bus_x1) [expr {$pitch + $gate_x1 - 0.06}]
    set bus_x2 [expr {($last - 1) * $pitch + $gate_x2 + 0.06}]
    rect m1 $core(bus_x1) $bus_y1 $bus_x2 $bus_y2
    set core(pg_x) [expr {$core(ring_x2) + 0.8}]
    via [expr {$bus_x2 - 0.3}] $core(bus_y) m1 m2
    segment m2 [expr {$bus_x2 - 0.3}] $core(bus_y) $core(pg_x) $core(bus_y) 0.4

    guard_ring n $core(ring_x1) $core(ring_y1) $core(ring_x2) $core(ring_y2)
    rect nwell [expr {$core(ring_x1) - 0.265}] [expr {$core(ring_y1) - 0.265}] \
        [expr {$core(ring_x2) + 0.265}] [expr {$core(ring_y2) + 0.265}]
}

# Drop from the Z track onto a gate contact, halfway between two row units
# to stay clear of their risers
proc core_z_drop {x1 x2 y} {
    global core
    set pitch $core(unit_pitch)
    set x [expr {ceil(($x1 + 0.3 - $pitch / 2.0) / $pitch) * $pitch + $pitch / 2.0}]
    if {$x > $x2 - 0.3} {
        error "no Z drop position between $x1 and $x2"
    }
    core_riser $x $y $core(track,Z)
    lappend core(reach,Z) $x
    return $x
}

proc core_nmos {} {
    global core
    set core(nring_y2) [expr {$core(track,SU) - 1.0}]

    # MST drain under the PG drop, MSN and MZ to its left
    lassign $::terminal(ztc_core_mst,gate) gate_x1 gate_y1 gate_x2 gate_y2
    set small_y [expr {$core(nring_y2) - 0.8 - $gate_y2 - 0.03}]
    set mst_x [expr {$core(pg_x) - [strip ztc_core_mst 0 1]}]
    set msn_x [expr {[lindex [diff_x ztc_core_mst $mst_x] 0] - 1.0 - [lindex [diff_x ztc_core_msn 0] 1]}]
    lassign $::terminal(ztc_core_mz,ring) ring_x1 ring_y1 ring_x2 ring_y2
    set mz_x [expr {[lindex [diff_x ztc_core_msn $msn_x] 0] - 0.8 - $ring_x2}]
    set mz_y [expr {$core(nring_y2) - 0.8 - $ring_y2}]
    place ztc_core_mz MZ $mz_x $mz_y
    place ztc_core_msn MSN $msn_x $small_y
    place ztc_core_mst MST $mst_x $small_y
    set core(nring_x1) [expr {$mz_x + $ring_x1 - 0.8}]
    set core(nring_x2) [expr {[lindex [diff_x ztc_core_mst $mst_x] 1] + 0.8}]
    set core(nring_y1) [expr {$mz_y + $ring_y1 - 0.8}]

    # ZTC device: diode on Z, source to its own ring, its ring to the outer
    # one. MZ keeps the kit's p+ ring inside the outer ring, which ties its
    # body at the device and collects substrate noise before it reaches the
    # reference.
    lassign $::terminal(ztc_core_mz,gate) gate_x1 gate_y1 gate_x2 gate_y2
    lassign [levels ztc_core_mz $mz_y] bottom middle top gate
    set drain [strip ztc_core_mz $mz_x 0]
    set source [strip ztc_core_mz $mz_x 1]
    segment m1 $drain $top $drain $gate 0.23
    segment m1 $drain $gate [expr {$mz_x + $gate_x2}] $gate 0.23
    segment m1 $source $core(nring_y1) $source $bottom 0.23
    core_z_drop [expr {$mz_x + $gate_x1}] [expr {$mz_x + $gate_x2}] $gate

    # Start-up sense and pull-down: sources to the ring, SU on MSN drain
    # and MST gate, PG on MST drain
    lassign [levels ztc_core_msn $small_y] bottom middle top gate
    foreach {cell x} [list ztc_core_msn $msn_x ztc_core_mst $mst_x] {
        set source [strip $cell $x 0]
        segment m1 $source $core(nring_y1) $source $bottom 0.23
    }
    lassign $::terminal(ztc_core_msn,gate) gate_x1 gate_y1 gate_x2 gate_y2
    set z_x [core_z_drop [expr {$msn_x + $gate_x1}] [expr {$msn_x + $gate_x2}] $gate]
    set su_drain [strip ztc_core_msn $msn_x 1]
    set su_gate [channel_x ztc_core_mst $mst_x]
    core_riser $su_drain $middle $core(track,SU)
    core_riser $su_gate $gate $core(track,SU)
    lappend core(reach,SU) $su_drain $su_gate
    via $core(pg_x) $middle m1 m2
    segment m2 $core(pg_x) $middle $core(pg_x) $core(bus_y) 0.4

    # Power-down pull-downs under MSN: MSD drain below the SU drain, MZD
    # drain below the Z drop, gates on the PD line
    lassign $::terminal(ztc_core_mst,channel) channel_x1 channel_y1 channel_x2 channel_y2
    lassign $::terminal(ztc_core_mst,gate) gate_x1 gate_y1 gate_x2 gate_y2
    set pd_y [expr {$small_y + $channel_y1 - 1.0 - $gate_y2}]
    set msd_x [expr {$su_drain - [strip ztc_core_mst 0 1]}]
    set mzd_x [expr {$z_x - [strip ztc_core_mst 0 0]}]
    place ztc_core_mst MSD $msd_x $pd_y
    place ztc_core_mst MZD $mzd_x $pd_y
    lassign [levels ztc_core_mst $pd_y] pd_bottom pd_middle pd_top core(pd_y)
    foreach x [list [strip ztc_core_mst $msd_x 0] [strip ztc_core_mst $mzd_x 1]] {
        segment m1 $x $core(nring_y1) $x $pd_bottom 0.23
    }
    foreach {x y} [list $su_drain $middle $z_x $gate] {
        via $x $pd_middle m1 m2
        segment m2 $x $pd_middle $x $y 0.4
    }
    foreach x [list $msd_x $mzd_x] {
        via $x $core(pd_y) m1 m3
        lappend core(reach,PD) $x
    }

    guard_ring p $core(nring_x1) $core(nring_y1) $core(nring_x2) $core(nring_y2)
}

proc core_startup {} {
    global core

    # MBF, MSU2, MSU1 and MSP from the right, in their own n+ ring beside the NMOS
    set ring_x2 [expr {$core(nring_x1) - 1.5}]
    set ring_y2 $core(nring_y2)
    lassign $::terminal(ztc_core_msu,gate) gate_x1 gate_y1 gate_x2 gate_y2
    set y [expr {$ring_y2 - 0.8 - $gate_y2 - 0.03}]
    set mbf_x [expr {$ring_x2 - 0.685 - [lindex [diff_x ztc_core_mbf 0] 1]}]
    set msu2_x [expr {[lindex [diff_x ztc_core_mbf $mbf_x] 0] - 1.0 - [lindex [diff_x ztc_core_msu 0] 1]}]
    set msu1_x [expr {[lindex [diff_x ztc_core_msu $msu2_x] 0] - 1.0 - [lindex [diff_x ztc_core_msu 0] 1]}]
    set msp_x [expr {[lindex [diff_x ztc_core_msu $msu1_x] 0] - 1.0 - [lindex [diff_x ztc_core_msp 0] 1]}]
    place ztc_core_msp MSP $msp_x $y
    place ztc_core_msu MSU1 $msu1_x $y
    place ztc_core_msu MSU2 $msu2_x $y
    place ztc_core_mbf MBF $mbf_x $y
    lassign [levels ztc_core_msu $y] bottom middle top gate
    set ring_x1 [expr {[lindex [diff_x ztc_core_msp $msp_x] 0] - 0.685}]
    set ring_y1 [expr {$bottom - 0.8}]

    # Sources to the ring, SUP and SUM along the stack, both gates on Z, SU
    # up to its track
    foreach {cell x} [list ztc_core_msp $msp_x ztc_core_mbf $mbf_x] {
        set source [strip $cell $x 0]
        segment m1 $source $ring_y1 $source $bottom 0.23
    }
    segment m1 [strip ztc_core_msp $msp_x 1] $middle [strip ztc_core_msu $msu1_x 0] $middle 0.23
    segment m1 [strip ztc_core_msu $msu1_x 1] $middle [strip ztc_core_msu $msu2_x 0] $middle 0.23
    segment m1 [expr {$msu1_x + $gate_x1}] $gate [expr {$msu2_x + $gate_x2}] $gate 0.23
    set z_x [core_z_drop [expr {$msu1_x + $gate_x1}] [expr {$msu2_x + $gate_x2}] $gate]
    set su_drain [strip ztc_core_msu $msu2_x 1]
    core_riser $su_drain $middle $core(track,SU)
    lappend core(reach,SU) $su_drain

    # Bias floor and MSP gates down to the PD line, MBF drain is IAMP
    foreach {cell x} [list ztc_core_mbf $mbf_x ztc_core_msp $msp_x] {
        set gate_x [channel_x $cell $x]
        via $gate_x $gate m1 m3
        segment m3 $gate_x $gate $gate_x $core(pd_y) 0.4
        lappend core(reach,PD) $gate_x
    }
    set core(iamp) [list [strip ztc_core_mbf $mbf_x 1] $middle]

    # VDD to the row's ring, between two units
    set x [expr {$z_x + $core(unit_pitch)}]
    via $x $ring_y2 m1 m2
    segment m2 $x $ring_y2 $x $core(ring_y1) 0.4
    via $x $core(ring_y1) m1 m2

    guard_ring n $ring_x1 $ring_y1 $ring_x2 $ring_y2
    rect nwell [expr {$ring_x1 - 0.265}] [expr {$ring_y1 - 0.265}] \
        [expr {$ring_x2 + 0.265}] [expr {$ring_y2 + 0.265}]
}

proc core_drop {} {
    global core

    # Upright segments as in ztc_res, dummies at both ends
    lassign $::terminal(ztc_core_rs,head) head_x1 head_y1 head_x2 head_y2
    set ring_x1 [expr {max($core(nring_x2), $core(pg_x)) + 1.5}]
    set ring_y1 $core(nring_y1)
    set x0 [expr {$ring_x1 + 0.085 + 0.6 - $head_x1}]
    set y [expr {$ring_y1 + 0.085 + 0.6 - $head_y1}]
    set core(rs_origin) [list $x0 $y]
    set names {RSDUM1 RS1 RS2 RS3 RS4 RS5 RSDUM2}
    for {set j 0} {$j < 7} {incr j} {
        set column($j) [expr {$x0 + $j * $core(rs_pitch)}]
        place ztc_core_rs [lindex $names $j] $column($j) $y
    }
    set ring_x2 [expr {$column(6) + $head_x2 + 0.6 + 0.085}]
    set ring_y2 [expr {$y + $head_y2 + 0.6 + 0.085}]
    set head_top [expr {$y + $head_y2 - 1.05}]
    set head_bottom [expr {$y + $head_y1 + 1.05}]

    # RS1 to RS5 in series, dummy heads on the ring
    foreach {j head} [list 1 $head_bottom 2 $head_top 3 $head_bottom 4 $head_top] {
        segment m1 $column($j) $head [expr {$column($j) + $core(rs_pitch)}] $head 0.59
    }
    foreach j {0 6} {
        segment m1 $column($j) $head_top $column($j) [expr {$ring_y2 - 0.2}] 0.59
        segment m1 $column($j) $head_bottom $column($j) [expr {$ring_y1 + 0.2}] 0.59
    }

    # IOUTD from its track onto the top of RS1
    core_riser $column(1) $head_top $core(track,O)
    lappend core(reach,O) $column(1)
    set core(iout) [list $column(5) $head_bottom]

    guard_ring p $ring_x1 $ring_y1 $ring_x2 $ring_y2

    # VSS between the two p+ rings
    segment m1 $core(nring_x2) $ring_y1 $ring_x1 $ring_y1 0.23
}

proc core_tracks {} {
    global core
    foreach leg {Z R C} {
        segment m3 $core(track_x1) $core(track,$leg) [tcl::mathfunc::max {*}$core(reach,$leg)] \
            $core(track,$leg) 0.5
    }
    foreach leg {O SU} {
        segment m3 [tcl::mathfunc::min {*}$core(reach,$leg)] $core(track,$leg) \
            [tcl::mathfunc::max {*}$core(reach,$leg)] $core(track,$leg) 0.5
    }

    # PD runs below the start-up ring from the port to MSD
    segment m3 $core(track_x1) $core(pd_y) [tcl::mathfunc::max {*}$core(reach,PD)] $core(pd_y) 0.4
}

# Z, R, ICAS and PD on their tracks at the left end, SU at the left end of its own
proc core_ports {} {
    global core
    set pin_x [expr {$core(track_x1) + 0.5}]
    pin VDD m1 [expr {$core(ring_x1) + 1.5}] $core(ring_y1)
    pin VSS m1 [expr {$core(nring_x1) + 1.5}] $core(nring_y1)
    pin PG m1 [expr {$core(bus_x1) + 0.7}] $core(bus_y)
    pin Z m3 $pin_x $core(track,Z)
    pin R m3 $pin_x $core(track,R)
    pin IOUT m1 {*}$core(iout)
    pin IAMP m1 {*}$core(iamp)
    pin ICAS m3 $pin_x $core(track,C)
    pin SU m3 [expr {[tcl::mathfunc::min {*}$core(reach,SU)] + 0.3}] $core(track,SU)
    pin PD m3 $pin_x $core(pd_y)
}

draw ztc_core {
    core_devices
    core_row
    core_nmos
    core_startup
    core_drop
    core_tracks
    core_ports
}

# ZTC_REF

# Floorplan only, to estimate the nets between the cells. ztc_res continues the
# drop resistors of ztc_core at their pitch, and ztc_opamp is flipped so that its
# inputs face the ports at the left end of ztc_core.
# At this pitch the two VSS tap rings clash at the shared edge, so ztc_ref is not
# DRC-clean and an assembled layout must draw one ring there.
draw ztc_ref {
    cellname create ztc_ref
    load ztc_ref
    place ztc_core xcore 0 0
    lassign $core(rs_origin) x y
    place ztc_res xres [expr {$x + 7 * $core(rs_pitch)}] $y
    place ztc_opamp xamp -12.0 -6.5 h
}

quit -noprompt
