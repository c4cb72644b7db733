# GRID AND PAINT

proc ongrid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

proc paint_rect {layer x1 y1 x2 y2} {
    set left [ongrid [expr {min($x1, $x2)}]]
    set right [ongrid [expr {max($x1, $x2)}]]
    set bottom [ongrid [expr {min($y1, $y2)}]]
    set top [ongrid [expr {max($y1, $y2)}]]
    box values ${left}um ${bottom}um ${right}um ${top}um
    paint $layer
}

proc centre_box {x y width height} {
    set halfwidth [expr {$width / 2.0}]
    set halfheight [expr {$height / 2.0}]
    box values [ongrid [expr {$x - $halfwidth}]]um [ongrid [expr {$y - $halfheight}]]um \
        [ongrid [expr {$x + $halfwidth}]]um [ongrid [expr {$y + $halfheight}]]um
}

# KIT DEVICES

# Finger geometry below repeats what mos_draw does with the kit's ruleset, and
# every placed device is checked against the bounding box that Magic reports.
set gate_contact_gap {nfet 0.275 pfet 0.32}

proc place_device {name type w l nf x y args} {
    global gate_contact_gap
    set params [dict merge [sky130::${type}_defaults] [dict create w $w l $l nf $nf guard 0] $args]
    set cell [string map {. p} ${type}_w${w}_l${l}_nf${nf}]
    if {$args ne ""} {
        append cell _[string map {. p " " _} $args]
    }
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

    set rules $sky130::ruleset
    # Short multi-finger gates are spread to the kit's min_effl of 0.185,
    # whose half Magic rounds up to the 5 nm grid.
    set halfgate [expr {$l / 2.0}]
    if {$nf > 1 && $halfgate < 0.0925} {
        set halfgate 0.095
    }
    set pitch [expr {2 * ($halfgate + [dict get $rules gate_to_diffcont])}]
    regexp {__(.)fet} $type -> polarity
    set contact_gap [dict get $gate_contact_gap ${polarity}fet]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + ($k - $nf / 2.0) * $pitch}]
    }
    set gates {}
    for {set k 0} {$k < $nf} {incr k} {
        lappend gates [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
    }
    set contact [expr {$w / 2.0 + $contact_gap}]

    # bounding box check
    set halfwidth [expr {$nf * $pitch / 2.0 \
        + [dict get $rules contact_size] / 2.0 + [dict get $rules diff_surround]}]
    set halfheight [expr {$contact + [dict get $rules contact_size] / 2.0 \
        + [dict get $rules poly_surround]}]
    if {$polarity eq "p"} {
        # own n-well around diffusion and poly
        set halfwidth [expr {$halfwidth + [dict get $rules sub_surround]}]
        set halfheight [expr {$contact + [dict get $rules sub_surround]}]
    }
    select cell $name
    set found [sky130::getbox]
    set expected [list [expr {$x - $halfwidth}] [expr {$y - $halfheight}] \
        [expr {$x + $halfwidth}] [expr {$y + $halfheight}]]
    foreach a $found b $expected {
        if {abs($a - $b) > 0.003} {
            error "$name: drawn box $found, expected $expected"
        }
    }
    select clear

    return [dict create strips $strips gates $gates pitch $pitch \
        top [expr {$y + $contact}] bottom [expr {$y - $contact}] \
        strip_top [expr {$y + $w / 2.0}] strip_bottom [expr {$y - $w / 2.0}] box $found]
}

proc place_capacitor {name w l x y} {
    set cell [string map {. p} sky130_fd_pr__cap_mim_m3_1_w${w}_l${l}]
    set params [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] \
        [dict create w $w l $l nx 1 ny 1]]
    if {[cellname list exists $cell] eq "0"} {
        cellname create $cell
        pushstack $cell
        sky130::sky130_fd_pr__cap_mim_m3_1_draw $params
        property library sky130
        property gencell sky130_fd_pr__cap_mim_m3_1
        property parameters $params
        popstack
    }
    centre_box $x $y 0 0
    getcell $cell child 0 0
    identify $name
    select cell $name
    set found [sky130::getbox]
    select clear

    # The kit centres the whole unit, bottom-plate contact included, so the
    # plate sits left of the cell origin. Offsets follow the kit's values for
    # this device: bottom surround 0.2, end spacing 1.2, end surround 0.1,
    # contact 0.32.
    set right [lindex $found 2]
    set plate_right [expr {$right - 1.66}]
    set plate_left [expr {$plate_right - $w}]
    return [dict create box $found \
        centre [expr {($plate_left + $plate_right) / 2.0}] \
        contact [expr {$right - 0.26}] \
        contact_top [expr {$y + $l / 2.0 + 0.14}] \
        contact_bottom [expr {$y - $l / 2.0 - 0.14}] \
        plate_top [lindex $found 3] plate_bottom [lindex $found 1]]
}

# VIAS AND WIRES

set metals {li m1 m2 m3 m4 m5}
set cuts {
    li {mcon 0.17} m1 {via1 0.26} m2 {via2 0.28} m3 {via3 0.32} m4 {via4 1.18}
}

proc draw_via {x y lower upper} {
    global metals cuts
    set first [lsearch $metals $lower]
    set last [lsearch $metals $upper]
    if {$first > $last} {
        lassign [list $first $last] last first
    }
    for {set i $first} {$i < $last} {incr i} {
        lassign [dict get $cuts [lindex $metals $i]] cut size
        centre_box $x $y $size $size
        sky130::${cut}_draw
    }
}

# A wire is a list of points joined by Manhattan segments of one metal.
# Optional layers name what each end lands on, and the via stack is drawn.
proc draw_wire {layer width points {start ""} {end ""}} {
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} {
            break
        }
        paint_rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
    }
    if {[llength $points] == 2} {
        centre_box {*}$points $width $width
        paint $layer
    }
    if {$start ne ""} {
        draw_via {*}[lrange $points 0 1] $start $layer
    }
    if {$end ne ""} {
        draw_via {*}[lrange $points end-1 end] $end $layer
    }
}

# PORTS AND LABELS

proc pin {name layer x y {index ""}} {
    centre_box $x $y 0.2 0.2
    paint $layer
    label $name c $layer
    if {$index ne ""} {
        port make $index
    }
}

# GUARD RINGS

# Kind p is a p+ ring in the substrate, kind n an n+ ring with its n-well
# over the whole box. The tap's inner edge lies on the box given.
proc draw_ring {kind left bottom right top {metal {left right}}} {
    set rules $sky130::ruleset
    set tap [dict get $rules contact_size]
    if {$kind eq "p"} {
        set params [dict create plus_diff_type psd plus_contact_type psc sub_type psub]
    } else {
        set params [dict create plus_diff_type nsd plus_contact_type nsc sub_type nwell]
    }
    foreach side {left right top bottom} key {viagl viagr viagt viagb} {
        dict set params $key [expr {$side in $metal ? 100 : 0}]
    }
    set params [dict merge $rules $params]
    centre_box [expr {($left + $right) / 2.0}] [expr {($bottom + $top) / 2.0}] 0 0
    sky130::guard_ring [expr {$right - $left + $tap}] [expr {$top - $bottom + $tap}] $params

    # guard_ring leaves its own box as the edit cell's fixed bounding box
    property FIXED_BBOX ""
    set half [expr {$tap / 2.0}]
    return [list [expr {$left - $half}] [expr {$bottom - $half}] \
        [expr {$right + $half}] [expr {$top + $half}]]
}

# CELL ROUTING

# Strips and gates reach m2 tracks. Each net has one m3
# column that rises to the top edge and takes a via2 at every track of its
# net that it crosses.
set cell_tracks {}
set cell_drops {}

proc cell_track {net y left right {width 0.4}} {
    global cell_tracks
    paint_rect m2 $left [expr {$y - $width / 2.0}] $right [expr {$y + $width / 2.0}]
    lappend cell_tracks [list $net $y $left $right]
}

# strip or ring point taken straight up to m3
proc cell_drop {net x y} {
    global cell_drops
    draw_via $x $y m1 m3
    lappend cell_drops [list $net $x $y]
}

proc cell_columns {columns top_edge ports} {
    global cell_tracks cell_drops
    foreach {net x width} $columns {
        set ys {}
        foreach track $cell_tracks {
            lassign $track track_net y left right
            if {$track_net eq $net && $x >= $left && $x <= $right} {
                draw_via $x $y m2 m3
                lappend ys $y
            }
        }
        foreach drop $cell_drops {
            lassign $drop drop_net drop_x y
            if {$drop_net eq $net && abs($drop_x - $x) < 0.01} {
                lappend ys $y
            }
        }
        if {$ys eq ""} {
            error "column $net at $x meets nothing of its net"
        }
        set bottom [expr {[tcl::mathfunc::min {*}$ys] - 0.25}]
        set half [expr {$width / 2.0}]
        paint_rect m3 [expr {$x - $half}] $bottom [expr {$x + $half}] $top_edge
        pin $net m3 $x [expr {$top_edge - 0.5}] [expr {[lsearch $ports $net] + 1}]
    }
}
