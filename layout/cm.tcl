# DEVICE GEOMETRY

# The shared place_device draws gate contacts at both ends of the fingers.
# Here every gate contacts at the bottom only, so the drain and source
# strips can rise on first metal to the tracks above the row.
proc cm_fingers {type w l nf} {
    # every gate here is 0.35 long or more, so the pitch is never spread
    set pitch [expr {$l + 0.29}]
    set halfwidth [expr {$nf * $pitch / 2.0 + 0.145}]
    set gap 0.275
    if {[string match *pfet* $type]} {
        set halfwidth [expr {$halfwidth + 0.18}]
        set gap 0.32
    }
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    return [dict create halfwidth $halfwidth strips $strips gates $gates \
        top [expr {$w / 2.0}] contact [expr {-($w / 2.0 + $gap)}]]
}

proc cm_place_device {name type w l nf x y} {
    set params [dict merge [sky130::${type}_defaults] \
        [dict create w $w l $l nf $nf guard 0 topc 0]]
    set cell [string map {. p} ${type}_w${w}_l${l}_nf${nf}_bottom]
    if {[cellname list exists $cell] eq "0"} {
        cellname create $cell
        pushstack $cell
        sky130::${type}_draw $params
        property library sky130
        property gencell $type
        property parameters $params
        popstack
    }
    centre_box $x $y 0 0
    getcell $cell child 0 0
    identify $name

    # width check against the computed finger geometry
    select cell $name
    lassign [sky130::getbox] left bottom right top
    select clear
    set half [dict get [cm_fingers $type $w $l $nf] halfwidth]
    if {abs($left - ($x - $half)) > 0.003 || abs($right - ($x + $half)) > 0.003} {
        error "$name: drawn from $left to $right, expected [expr {$x - $half}] to [expr {$x + $half}]"
    }
}

# A dummy is a finger whose gate net is also the net of both its strips.
proc cm_dummies {device} {
    set strips [dict get $device strip_nets]
    set dummies {}
    set index 0
    foreach net [dict get $device gate_nets] {
        if {$net eq [lindex $strips $index] && $net eq [lindex $strips $index+1]} {
            lappend dummies $index
        }
        incr index
    }
    return $dummies
}

# Each dummy gate contact is joined on first metal to the outer of its two
# strips, so no gate stub or track reaches the channel below. The kit
# centres a bottom-contact nfet on its box (poly end cap 0.13 above, gate
# contact below), so the contact sits 0.165 above the box bottom.
proc cm_tie_dummies {device y} {
    set dummies [cm_dummies $device]
    if {$dummies ne "" && ![string match *nfet* [dict get $device type]]} {
        error "[dict get $device name]: dummy ties are drawn for nfets only"
    }
    set x [dict get $device x]
    set w [dict get $device w]
    set nf [dict get $device nf]
    set gap 0.275
    set contact [expr {$y - ($w + $gap + 0.295) / 2.0 + 0.165}]
    set diffusion [expr {$contact + $gap}]
    foreach index $dummies {
        set gate [expr {$x + [lindex [dict get $device gates] $index]}]
        set outer [expr {$index < $nf / 2.0 ? $index : $index + 1}]
        set strip [expr {$x + [lindex [dict get $device strips] $outer]}]
        set edge [expr {$strip + ($strip < $gate ? -0.115 : 0.115)}]
        paint_rect m1 $edge [expr {$contact - 0.115}] $gate [expr {$diffusion + 0.1}]
    }
}

# The kit has procedures for its fixed resistor widths only. The 0.69 um one
# draws any width, and Magic extracts a width of 1 um as the generic
# res_high_po of the schematic. The resistor is drawn upright and turned
# here to lie along x, its first-metal end pads centred l/2 + 1 from the middle.
proc cm_place_resistor {name w l x y} {
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
        [dict create w $w l $l nx 1 guard 0 wmin $w wmax $w]]
    set cell [string map {. p} sky130_fd_pr__res_high_po_w${w}_l${l}]
    if {[cellname list exists $cell] eq "0"} {
        cellname create $cell
        pushstack $cell
        sky130::sky130_fd_pr__res_high_po_0p69_draw $params
        property library sky130
        property gencell sky130_fd_pr__res_high_po_0p69
        property parameters $params
        popstack
    }
    centre_box $x $y 0 0
    getcell $cell 90 child 0 0
    identify $name
    set end [expr {$l / 2.0 + 1.0}]
    return [list [expr {$x - $end}] [expr {$x + $end}]]
}

# A row is three groups: the middle one packed 1 um apart about the
# centre, the outer ones spread evenly out to the ring sides.
proc cm_place_group {devices left gap} {
    set placed {}
    set cursor $left
    foreach {name type w l nf strips gates} $devices {
        set geometry [cm_fingers $type $w $l $nf]
        set half [dict get $geometry halfwidth]
        set x [ongrid [expr {$cursor + $gap + $half}]]
        lappend placed [dict merge $geometry [dict create name $name type $type \
            w $w l $l nf $nf x $x strip_nets $strips gate_nets $gates]]
        set cursor [expr {$cursor + $gap + 2 * $half}]
    }
    return $placed
}

proc cm_group_width {devices} {
    set total 0
    foreach {name type w l nf strips gates} $devices {
        set total [expr {$total + 2 * [dict get [cm_fingers $type $w $l $nf] halfwidth]}]
    }
    return $total
}

proc cm_row_layout {groups left right centre} {
    lassign $groups before middle after
    set span [expr {[cm_group_width $middle] + ([llength $middle] / 7 - 1)}]
    set middle_left [expr {$centre - $span / 2.0}]
    set middle_right [expr {$centre + $span / 2.0}]
    set placed [cm_place_group $middle [expr {$middle_left - 1.0}] 1.0]
    foreach devices [list $before $after] from [list $left $middle_right] \
        to [list $middle_left $right] {
        set gap [expr {($to - $from - [cm_group_width $devices]) / ([llength $devices] / 7 + 1)}]
        lappend placed {*}[cm_place_group $devices $from $gap]
    }
    return $placed
}

proc cm_row_extent {devices} {
    set top 0
    set bottom 0
    foreach device $devices {
        set top [expr {max($top, [dict get $device top])}]
        set bottom [expr {min($bottom, [dict get $device contact] - 0.2)}]
    }
    return [list $bottom $top]
}

# COLUMNS

proc cm_width {net} {
    global cm_plan
    if {$net in {vdd vss}} {
        return 2.0
    } elseif {$net in $cm_plan(pins)} {
        return 0.5
    }
    return 0.4
}

# A column close to, but not on, a device pin of its own net would leave a
# notch between their second-metal pads.
proc cm_near_own_pin {net x} {
    global cm_plan
    foreach row {nmos pmos} {
        foreach device $cm_plan(devices,$row) {
            set origin [dict get $device x]
            foreach {offsets nets} [list [dict get $device gates] [dict get $device gate_nets] \
                    [dict get $device strips] [dict get $device strip_nets]] {
                foreach offset $offsets pin $nets {
                    set distance [expr {abs($x - $origin - $offset)}]
                    if {$pin eq $net && $distance > 0.01 && $distance < 0.5} {
                        return 1
                    }
                }
            }
        }
    }
    return 0
}

# Signal stubs stay 1.5 apart edge to edge, other third metal 0.6.
proc cm_clear {net x columns} {
    global cm_plan
    dict for {other position} $columns {
        set gap [expr {abs($x - $position) - ([cm_width $net] + [cm_width $other]) / 2.0}]
        set need 0.6
        if {$net in $cm_plan(pins) && $other in $cm_plan(pins)} {
            set need 1.5
        }
        if {$gap < $need} {
            return 0
        }
    }
    return 1
}

# CHANNELS

# Each channel holds second-metal tracks, one net a track, packed by the
# left-edge rule. A pin is {net x layer from width}: a stub on the layer runs
# from y = from to the track and drops its via stack to second metal.
proc cm_add_pin {channel net x layer from width} {
    global cm_plan
    lappend cm_plan(pins,$channel) [list $net $x $layer $from $width]
}

proc cm_assign_tracks {channel} {
    global cm_plan
    set spans [dict create]
    foreach pin $cm_plan(pins,$channel) {
        lassign $pin net x
        if {[dict exists $cm_plan(columns) $net]} {
            set column [dict get $cm_plan(columns) $net]
            dict lappend spans $net $column
        }
        dict lappend spans $net $x
    }
    set order {}
    dict for {net xs} $spans {
        set low [tcl::mathfunc::min {*}$xs]
        set high [tcl::mathfunc::max {*}$xs]
        dict set spans $net [list $low $high]
        lappend order [list $net $low]
    }
    set ends {}
    set tracks [dict create]
    foreach item [lsort -real -index 1 $order] {
        set net [lindex $item 0]
        lassign [dict get $spans $net] low high
        set index 0
        while {$index < [llength $ends] && [lindex $ends $index] + 0.8 > $low} {
            incr index
        }
        if {$index == [llength $ends]} {
            lappend ends $high
        } else {
            lset ends $index $high
        }
        dict set tracks $net [list $index $low $high]
    }
    set cm_plan(count,$channel) [llength $ends]
    set cm_plan(tracks,$channel) $tracks
}

proc cm_track_y {channel index} {
    global cm_plan
    if {$channel in {ngate pgate}} {
        return [expr {$cm_plan(base,$channel) - $index * 0.6}]
    }
    return [expr {$cm_plan(base,$channel) + $index * 0.6}]
}

# Pins are gathered twice: first at y = 0 to pack the tracks, then at the
# real heights to draw the stubs.
proc cm_collect_pins {heights} {
    global cm_plan
    foreach channel $cm_plan(channels) {
        set cm_plan(pins,$channel) {}
    }

    foreach cap $cm_plan(second_caps) {
        set top [expr {[dict get $heights second_top] - 0.2}]
        cm_add_pin capacitors [dict get $cap top] \
            [dict get $cm_plan(columns) [dict get $cap top]] m4 [expr {$top - 0.5}] 1.0
        cm_add_pin capacitors [dict get $cap bottom] [ongrid [dict get $cap contact]] \
            m4 [expr {$top - 0.16}] 0.48
    }
    cm_add_pin capacitors vctl $cm_plan(riser) m3 [dict get $heights bar] 0.5

    foreach {row gate_channel strip_channel rail} {
        nmos ngate nstrip vss pmos pgate pstrip vdd
    } {
        set y [dict get $heights $row]
        foreach device $cm_plan(devices,$row) {
            set x [dict get $device x]
            foreach offset [dict get $device strips] net [dict get $device strip_nets] {
                cm_add_pin $strip_channel $net [expr {$x + $offset}] m1 \
                    [expr {$y + [dict get $device top] - 0.1}] 0.26
            }
            set dummies [cm_dummies $device]
            set index 0
            foreach offset [dict get $device gates] net [dict get $device gate_nets] {
                if {$index ni $dummies} {
                    cm_add_pin $gate_channel $net [expr {$x + $offset}] m1 \
                        [expr {$y + [dict get $device contact]}] 0.26
                }
                incr index
            }
        }

        # ring ties
        foreach side $cm_plan(ring) sign {-1 1} {
            set x [expr {$side + 0.085 * $sign}]
            cm_add_pin $strip_channel $rail $x m1 "" 0
            if {$rail eq "vss"} {
                cm_add_pin $gate_channel $rail $x m1 "" 0
            }
        }
    }
    cm_add_pin ngate dcm [lindex $cm_plan(resistor_ends) 0] m1 \
        [dict get $heights resistor_top] 0.9
}

# DRAWING

proc cm_draw {} {
    global cm_plan part_box part_pins

    # A device is {name type w l nf strip-nets gate-nets}. The end dummies
    # of the two pairs take the net of their strips (ea, vref2) on the gate.
    set nmos_row {
        {
            error_tail sky130_fd_pr__nfet_01v8 2.25 2 2 {et1 vss et2} {vbn vbn}
            error_pair sky130_fd_pr__nfet_01v8_lvt 4 1 6
                {ea ea et1 eb et2 ea ea} {ea x1p vref1 vref1 x1n ea}
            static_pair sky130_fd_pr__nfet_01v8_lvt 4 1 6
                {vref2 vref2 st sg st vref2 vref2} {vref2 vcm r2d r2d vcm vref2}
            fixed_sink sky130_fd_pr__nfet_01v8 5.3 2 1 {cmn vss} {vbn}
            static_tail sky130_fd_pr__nfet_01v8 4.5 2 1 {st vss} {vbn}
        } {
            switches_p sky130_fd_pr__nfet_01v8_lvt 0.42 0.35 2 {vref2 tp vctl} {cm1 cm2}
            switches_out sky130_fd_pr__nfet_01v8_lvt 0.42 0.35 4
                {outp bp vcm bn outn} {cm2 cm1 cm1 cm2}
            switches_n sky130_fd_pr__nfet_01v8_lvt 0.42 0.35 2 {vctl tn vref2} {cm2 cm1}
        } {
            error_sink sky130_fd_pr__nfet_01v8 4 4 2 {ebd vss cmn} {ebd ebd}
            cmn_diode sky130_fd_pr__nfet_01v8 2.8 3 1 {cmn dcm} {cmn}
            replica1_sink sky130_fd_pr__nfet_01v8 1.45 0.5 1 {vref1 vss} {vref1}
            replica2_sink sky130_fd_pr__nfet_01v8 4.75 0.5 2 {vss r2d vss} {x1p x1n}
        }
    }
    set pmos_row {
        {
            error_load_a sky130_fd_pr__pfet_01v8_lvt 4 2 2 {cmn vdd ea} {ea ea}
            error_load_b sky130_fd_pr__pfet_01v8_lvt 4 2 2 {eb vdd ebd} {eb eb}
            fixed_source sky130_fd_pr__pfet_01v8 8.1 2 1 {cmn vdd} {vbp}
        } {
            switches_p_b sky130_fd_pr__pfet_01v8_lvt 1 0.35 2 {vref2 tp vctl} {cm1b cm2b}
            switches_out_b sky130_fd_pr__pfet_01v8_lvt 1 0.35 4
                {outp bp vcm bn outn} {cm2b cm1b cm1b cm2b}
            switches_n_b sky130_fd_pr__pfet_01v8_lvt 1 0.35 2 {vctl tn vref2} {cm2b cm1b}
        } {
            replica1_source sky130_fd_pr__pfet_01v8 1.85 1 1 {vref1 vdd} {vbp}
            static_load sky130_fd_pr__pfet_01v8_lvt 2 1 2 {sg vdd vref2} {sg sg}
            replica2_source sky130_fd_pr__pfet_01v8_lvt 10.75 0.5 2 {r2d vdd r2d} {vref2 vref2}
        }
    }

    set cm_plan(pins) {cm1 cm1b cm2 cm2b cmn outn outp vbn vbp vcm vctl vdd vss x1n x1p}
    set cm_plan(channels) {capacitors ngate nstrip pgate pstrip}
    set width 69.5
    set cm_plan(ring) {1.0 68.5}
    lassign $cm_plan(ring) ring_left ring_right
    set cm_plan(riser) 68.5

    set centre [expr {$width / 2.0}]
    set cm_plan(devices,nmos) [cm_row_layout $nmos_row $ring_left $ring_right $centre]
    set cm_plan(devices,pmos) [cm_row_layout $pmos_row [expr {$ring_left + 2}] \
        [expr {$ring_right - 2}] $centre]

    # CAPACITOR PLAN

    # C_vctl lies in two rows of four along the bottom with its vdd plates
    # abutted.
    # The sense, switched and replica capacitors form a second row, mirrored,
    # and reach the channel above them on fourth metal.
    set vctl_unit 13.93
    set vctl_left 3.5
    set vctl_pitch [expr {$vctl_unit + 1.86}]
    # The switched capacitors sit at the ends, so the outp and outn columns
    # leave room for the x1p and x1n columns mirrored about the error pair.
    set second_row {
        C_swp 8.45 tp bp 0
        C_senp 9.85 outp vctl 0
        C_r2c 10 r2d vref2 0
        C_senn 9.85 outn vctl 1
        C_swn 8.45 tn bn 1
    }
    set second_gap 1.5
    set second_width [expr {-$second_gap}]
    foreach {name unit top bottom flip} $second_row {
        set second_width [expr {$second_width + $unit + 1.86 + $second_gap}]
    }

    # The right-hand units are flipped, so plates and contacts mirror the
    # left-hand ones about the centre.
    set cursor [expr {$centre - $second_width / 2.0}]
    set cm_plan(second_caps) {}
    foreach {name unit top bottom flip} $second_row {
        set right [expr {$cursor + $unit + 1.86}]
        set x [expr {($cursor + $right) / 2.0}]
        set side [expr {$flip ? -1 : 1}]
        lappend cm_plan(second_caps) [dict create name $name unit $unit top $top \
            bottom $bottom flip $flip x $x plate [expr {$x - 0.73 * $side}] \
            contact [expr {$x + ($unit / 2.0 + 0.67) * $side}]]
        set cursor [expr {$right + $second_gap}]
    }

    # COLUMN PLAN

    # Third-metal columns carry each net between channels and up to its pin
    # at the top edge. Capacitor nets sit over their own plates or contacts.
    set columns [dict create vdd 1.0 vss 67.5]
    foreach cap $cm_plan(second_caps) {
        dict set columns [dict get $cap top] [ongrid [dict get $cap plate]]
        if {[dict get $cap name] eq "C_senp" || [dict get $cap bottom] ne "vctl"} {
            dict set columns [dict get $cap bottom] [ongrid [dict get $cap contact]]
        }
    }

    # x1p and x1n mirror about the error pair, so their gate tracks match.
    foreach device $cm_plan(devices,nmos) {
        if {[dict get $device name] eq "error_pair"} {
            set pair_x [dict get $device x]
        }
    }
    set reach 1.0
    while {![cm_clear x1p [expr {$pair_x - $reach}] $columns]
           || ![cm_clear x1n [expr {$pair_x + $reach}] $columns]} {
        set reach [expr {$reach + 0.05}]
        if {$pair_x - $reach < [dict get $columns vdd] + 1.85} {
            error "no room for the x1p and x1n columns about the error pair"
        }
    }
    dict set columns x1p [ongrid [expr {$pair_x - $reach}]]
    dict set columns x1n [ongrid [expr {$pair_x + $reach}]]

    set x 3.0
    foreach net {cm1 cm1b ea sg vbn vcm cmn dcm ebd eb vref1 vbp cm2b cm2} {
        while {![cm_clear $net $x $columns] || [cm_near_own_pin $net $x]} {
            set x [expr {$x + 0.05}]
        }
        if {$x > $width - 4.0} {
            error "column $net at $x leaves the part"
        }
        dict set columns $net [ongrid $x]
    }
    set cm_plan(columns) $columns

    # RESISTOR PLAN

    # R_cmd is two series segments of 21.25 um under the capacitor channel.
    # Its dcm end rises into the gate channel, clear of the gate stubs.
    set resistor_length 21.25
    set reach [expr {$resistor_length / 2.0 + 1.0}]
    set gate_xs {}
    foreach device $cm_plan(devices,nmos) {
        foreach offset [dict get $device gates] {
            lappend gate_xs [expr {[dict get $device x] + $offset}]
        }
    }
    set resistor_x [expr {($ring_left + $ring_right) / 2.0}]
    set clear 0
    while {!$clear} {
        set clear 1
        foreach gate $gate_xs {
            if {abs($gate - ($resistor_x - $reach)) < 1.0} {
                set clear 0
                set resistor_x [expr {$resistor_x + 0.05}]
                break
            }
        }
    }
    set resistor_x [ongrid $resistor_x]
    set cm_plan(resistor_ends) [list [expr {$resistor_x - $reach}] [expr {$resistor_x + $reach}]]

    # TRACK PACKING

    cm_collect_pins [dict create second_top 0 bar 0 nmos 0 pmos 0 resistor_top 0]
    foreach channel $cm_plan(channels) {
        cm_assign_tracks $channel
    }

    # HEIGHTS

    # vctl_y is the upper row; the lower row sits one pitch below it.
    set vctl_y [expr {0.2 + $vctl_unit / 2.0 + 0.2 + $vctl_pitch}]
    set bar_y [expr {$vctl_y + $vctl_unit / 2.0 + 1.2}]
    set second_top [expr {$bar_y + 1.7 + 10.4}] ;# C_r2c is the tallest unit
    set cm_plan(base,capacitors) [expr {$second_top + 1.6}]
    set channel_top [cm_track_y capacitors [expr {$cm_plan(count,capacitors) - 1}]]
    set resistor_y [list [expr {$second_top + 1.0}] [expr {$second_top + 3.5}]]
    set resistor_top [expr {[lindex $resistor_y 1] + 0.45}]

    set nmos_bottom [expr {max($channel_top + 0.8, $resistor_top + 0.9)}]
    lassign [cm_row_extent $cm_plan(devices,nmos)] row_bottom row_top
    set cm_plan(base,ngate) [expr {$nmos_bottom + 1.0 + ($cm_plan(count,ngate) - 1) * 0.6}]
    set nmos_y [ongrid [expr {$cm_plan(base,ngate) + 0.6 - $row_bottom}]]
    set cm_plan(base,nstrip) [expr {$nmos_y + $row_top + 0.6}]
    set nmos_top [expr {[cm_track_y nstrip [expr {$cm_plan(count,nstrip) - 1}]] + 0.8}]

    set pmos_bottom [expr {$nmos_top + 1.5}]
    lassign [cm_row_extent $cm_plan(devices,pmos)] row_bottom row_top
    set cm_plan(base,pgate) [expr {$pmos_bottom + 1.0 + ($cm_plan(count,pgate) - 1) * 0.6}]
    set pmos_y [ongrid [expr {$cm_plan(base,pgate) + 0.6 - $row_bottom}]]
    set cm_plan(base,pstrip) [expr {$pmos_y + $row_top + 0.6}]
    set pmos_top [expr {[cm_track_y pstrip [expr {$cm_plan(count,pstrip) - 1}]] + 0.8}]
    set top [ongrid [expr {$pmos_top + 0.6}]]

    cm_collect_pins [dict create second_top $second_top bar $bar_y nmos $nmos_y pmos $pmos_y \
        resistor_top $resistor_top]

    # TRANSISTORS

    foreach row {nmos pmos} y [list $nmos_y $pmos_y] {
        foreach device $cm_plan(devices,$row) {
            cm_place_device [dict get $device name] [dict get $device type] \
                [dict get $device w] [dict get $device l] [dict get $device nf] \
                [dict get $device x] $y
            cm_tie_dummies $device $y
        }
    }
    draw_ring p $ring_left $nmos_bottom $ring_right $nmos_top
    draw_ring n $ring_left $pmos_bottom $ring_right $pmos_top

    # R_CMD

    foreach y $resistor_y index {0 1} {
        cm_place_resistor r_cmd_$index 1 $resistor_length $resistor_x [ongrid $y]
    }
    lassign $cm_plan(resistor_ends) left right
    lassign $resistor_y lower upper
    draw_wire m1 0.9 [list $right $lower $right $upper]

    # The vss end reaches the ring's first-metal side from below.
    set rail [expr {$ring_left - 0.085}]
    draw_wire m1 0.9 [list $left $lower $rail $lower $rail [expr {$nmos_bottom + 1.0}]]

    # C_VCTL

    set vctl_tops {}
    # The lower row's plates rise to the bar over the upper row's plates,
    # which are vctl too.
    set vctl_rows [list [expr {$vctl_y - $vctl_pitch}] $vctl_y]
    set vctl_per_row 4
    for {set index 0} {$index < 2 * $vctl_per_row} {incr index} {
        set x [expr {$vctl_left + ($index % $vctl_per_row + 0.5) * $vctl_pitch}]
        set y [lindex $vctl_rows [expr {$index / $vctl_per_row}]]
        set cap [place_capacitor C_vctl_$index $vctl_unit $vctl_unit $x $y]
        set plate [dict get $cap centre]
        lappend vctl_tops $plate
        draw_wire m4 1.0 [list $plate [expr {$y + $vctl_unit / 2.0 - 0.5}] $plate $bar_y]
    }
    draw_wire m4 1.0 [list [lindex $vctl_tops 0] $bar_y $cm_plan(riser) $bar_y] "" m3

    # abutted vdd plates to the vdd column
    set vdd_x [dict get $columns vdd]
    foreach y $vctl_rows {
        paint_rect m3 $vdd_x [expr {$y - 1.0}] [expr {$vctl_left + 0.1}] [expr {$y + 1.0}]
    }

    # SECOND CAPACITOR ROW

    foreach cap $cm_plan(second_caps) {
        set unit [dict get $cap unit]
        set y [expr {$second_top - 0.2 - $unit / 2.0}]
        place_capacitor [dict get $cap name] $unit $unit [dict get $cap x] $y
        if {[dict get $cap flip]} {
            # mirrored in place, left to right
            select cell [dict get $cap name]
            sideways
            select clear
        }
    }

    # TRACKS, STUBS AND COLUMNS

    set column_ends [dict create vdd [list [lindex $vctl_rows 0] $vctl_y]]
    foreach channel $cm_plan(channels) {
        set tracks $cm_plan(tracks,$channel)
        dict for {net track} $tracks {
            lassign $track index low high
            set y [cm_track_y $channel $index]
            draw_wire m2 0.3 [list $low $y $high $y]
            if {[dict exists $columns $net]} {
                draw_via [dict get $columns $net] $y m2 m3
                set span [list $y $y]
                if {[dict exists $column_ends $net]} {
                    lassign [dict get $column_ends $net] bottom upper
                    set span [list [expr {min($bottom, $y)}] [expr {max($upper, $y)}]]
                }
                dict set column_ends $net $span
            }
        }
        foreach pin $cm_plan(pins,$channel) {
            lassign $pin net x layer from wire
            set y [cm_track_y $channel [lindex [dict get $tracks $net] 0]]
            if {$from ne ""} {
                draw_wire $layer $wire [list $x $from $x $y]
            }
            draw_via $x $y $layer m2

            # A lone via3 pad is below the third-metal minimum area.
            if {$layer eq "m4"} {
                centre_box $x $y 0.6 0.5
                paint m3
            }
        }
    }

    dict for {net ends} $column_ends {
        lassign $ends bottom upper
        if {$net in $cm_plan(pins)} {
            set upper $top
        }
        set x [dict get $columns $net]
        set half [expr {[cm_width $net] / 2.0}]
        paint_rect m3 [expr {$x - $half}] [expr {$bottom - 0.2}] [expr {$x + $half}] $upper
    }

    # PINS

    set part_pins(cm) {}
    foreach net $cm_plan(pins) {
        set x [dict get $columns $net]
        pin $net m3 $x [expr {$top - 1.0}]
        lappend part_pins(cm) $net $x [cm_width $net]
    }
    set part_box(cm) [list 0 0 $width $top]
}

cm_draw
