# ROUTING

# Horizontal tracks run on m2 inside the rows, columns on m3 and the capacitor
# stubs on m4. sig_route draws them last and puts a via wherever a column
# meets a track or stub of its own net.
set sig_power_x {vss 28.24 vdd 34.25}

proc sig_track {net y left right {width 0.4}} {
    global sig_tracks
    lappend sig_tracks [list $net $y $left $right $width]
}

proc sig_column {net x {bottom ""} {top ""} {width 0.5}} {
    global sig_columns
    lappend sig_columns [list $net $x $bottom $top $width]
}

proc sig_bus {net y left right {width 0.5}} {
    global sig_buses
    lappend sig_buses [list $net $y $left $right $width]
}

proc sig_power_span {net} {
    global sig_power_x
    set x [dict get $sig_power_x $net]
    return [list [expr {-$x}] $x]
}

proc sig_closer {centre a b} {
    expr {abs($a - $centre) < abs($b - $centre) ? -1 : 1}
}

# A track or stub with no column of its net over it is stretched to the
# nearest one. A column with no ends given spans the tracks of its net that it
# crosses, and "pin" takes it to the top edge.
proc sig_route {top_edge} {
    global sig_tracks sig_columns sig_buses sig_stacked
    set placed {}
    foreach layer {m2 m4} records [list $sig_tracks $sig_buses] {
        foreach record $records {
            lassign $record net y left right width
            set xs {}
            foreach column $sig_columns {
                if {[lindex $column 0] eq $net} {
                    lappend xs [lindex $column 1]
                }
            }
            set inside 0
            foreach x $xs {
                if {$x >= $left && $x <= $right} {
                    set inside 1
                }
            }
            if {!$inside && $xs ne ""} {
                set nearest [lindex [lsort -command [list sig_closer [expr {($left + $right) / 2.0}]] $xs] 0]
                set left [expr {min($left, $nearest - 0.25)}]
                set right [expr {max($right, $nearest + 0.25)}]
            }
            paint_rect $layer $left [expr {$y - $width / 2.0}] $right [expr {$y + $width / 2.0}]
            lappend placed [list $layer $net $y $left $right]
        }
    }

    foreach column $sig_columns {
        lassign $column net x bottom top width
        set ys {}
        foreach record $placed {
            lassign $record layer track_net y left right
            if {$track_net eq $net && $x >= $left && $x <= $right} {
                lappend ys [list $y $layer]
            }
        }
        set levels [lmap item $ys {lindex $item 0}]
        if {$bottom eq ""} {
            set bottom [tcl::mathfunc::min {*}$levels]
        }
        if {$top eq "pin"} {
            set top $top_edge
        } elseif {$top eq ""} {
            set top [tcl::mathfunc::max {*}$levels]
        }
        set half [expr {$width / 2.0}]
        paint_rect m3 [expr {$x - $half}] [expr {$bottom - 0.25}] [expr {$x + $half}] $top
        foreach item $ys {
            lassign $item y layer
            if {$y < $bottom - 0.01 || $y > $top + 0.01} {
                continue
            }
            # A bus that overlaps a stacked via of its column is joined there.
            set joined 0
            foreach via $sig_stacked {
                lassign $via via_net via_x via_y
                if {$via_net eq $net && abs($via_x - $x) < 0.01 && abs($via_y - $y) < 0.5} {
                    set joined 1
                }
            }
            if {!$joined} {
                draw_via $x $y $layer m3
            }
        }
    }
}

# pin stub, two microns of m3 below the top edge
proc sig_pin {net x top_edge {width 0.5}} {
    global sig_pins
    set half [expr {$width / 2.0}]
    paint_rect m3 [expr {$x - $half}] [expr {$top_edge - 2.0}] [expr {$x + $half}] $top_edge
    pin $net m3 $x [expr {$top_edge - 1.0}]
    lappend sig_pins $net $x $width
}

# KIT CELLS

# The kit has no draw procedure of its own for a 1 um res_high_po, so the
# 0.69 um one is given w 1.0. Magic extracts it as the plain res_high_po.
proc sig_place_resistor {name w l x y} {
    set cell [string map {. p} sky130_fd_pr__res_high_po_w${w}_l${l}]
    if {[cellname list exists $cell] eq "0"} {
        set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p69_defaults] \
            [dict create w $w l $l guard 0]]
        cellname create $cell
        pushstack $cell
        sky130::sky130_fd_pr__res_high_po_0p69_draw $params
        property library sky130
        property gencell sky130_fd_pr__res_high_po_0p69
        property parameters $params
        popstack
    }
    centre_box $x $y 0 0
    getcell $cell child 0 0
    identify $name

    # m1 end pads
    set reach [expr {$l / 2.0 + 1.0}]
    return [list [expr {$y + $reach}] [expr {$y - $reach}]]
}

# The unit is centred on its own box, so a flip leaves it in place.
proc sig_place_capacitor {name w l x y {flip 0}} {
    set cap [place_capacitor $name $w $l $x $y]
    if {$flip} {
        select cell $name
        sideways
        select clear
        foreach key {centre contact} {
            dict set cap $key [expr {2 * $x - [dict get $cap $key]}]
        }
    }
    return $cap
}

# ROWS

# A row is a list of kit cells side by side, each given the net of every
# diffusion strip and every gate. Strips drop onto the m2 track of their net
# inside the row and gates rise on m1 to a track above or below it. Short
# multi-finger gates have their contacts alternately below and above,
# starting below. Tracks of vdd and vss drop onto the ring sides and run on to
# the power columns. A gate whose net has no gate track is an end dummy, and
# it is tied on m1 to its outer strip, so that LVS drops it.
proc sig_row {row type w l y cells tracks gate_tracks ring} {
    global gate_contact_gap
    regexp {__(.)fet} $type -> polarity
    set contact [expr {$w / 2.0 + [dict get $gate_contact_gap ${polarity}fet]}]
    set alternate [expr {$l < 0.26}]
    set index 0
    foreach cell $cells {
        lassign $cell x strips gates
        set nf [llength $gates]
        set geometry [place_device ${row}_[incr index] $type $w $l $nf $x $y]

        # drains and sources
        set previous {}
        foreach strip_x [dict get $geometry strips] net $strips {
            set track_y [expr {$y + [dict get $tracks $net]}]
            draw_via $strip_x $track_y m1 m2
            lappend reach($net,strip) $strip_x
            if {[lindex $previous 1] eq $net && $strip_x - [lindex $previous 0] < 0.8} {
                paint_rect m1 [lindex $previous 0] [expr {$track_y - 0.13}] $strip_x [expr {$track_y + 0.13}]
            }
            set previous [list $strip_x $net]
        }

        # gates
        set finger 0
        set strip_xs [dict get $geometry strips]
        foreach gate_x [dict get $geometry gates] net $gates {
            set dummy [expr {![dict exists $gate_tracks $net]}]
            if {$alternate && $nf > 1} {
                set side [expr {$finger % 2 ? "top" : "bottom"}]
            } elseif {$dummy} {
                set side bottom
            } else {
                set side [lindex [dict keys [dict get $gate_tracks $net]] 0]
            }
            set sign [expr {$side eq "top" ? 1 : -1}]
            set contact_y [expr {$y + $sign * $contact}]

            # end dummy, gate tied to its outer strip
            if {$dummy} {
                set outer [expr {$finger == 0 ? 0 : $nf}]
                if {$finger != 0 && $finger != $nf - 1 || [lindex $strips $finger] ne $net
                        || [lindex $strips [expr {$finger + 1}]] ne $net} {
                    error "$row: gate $finger on $net is not an end dummy"
                }
                set strip_x [lindex $strip_xs $outer]
                draw_wire m1 0.23 [list $gate_x $contact_y $strip_x $contact_y \
                    $strip_x [expr {$y + $sign * ($w / 2.0 - 0.2)}]]
                incr finger
                continue
            }
            set sides [dict get $gate_tracks $net]
            set track_y [expr {$y + $sign * ($contact + [dict get $sides $side])}]
            draw_wire m1 0.26 [list $gate_x $contact_y $gate_x $track_y] "" m2

            # A short gate's unused contact is below the m1 minimum area.
            if {$l < 0.33 && !($alternate && $nf > 1)} {
                set spare_y [expr {$y - $sign * $contact}]
                paint_rect m1 [expr {$gate_x - 0.145}] $spare_y [expr {$gate_x + 0.145}] \
                    [expr {$spare_y - $sign * 0.35}]
            }
            lappend reach($net,$side) $gate_x
            incr finger
        }
    }

    # Twins on tracks of their own span the same width, so that each carries
    # the same wire.
    foreach {first second} {fa fb x1p x1n outp outn sa sb} {
        foreach kind {strip top bottom} {
            if {![info exists reach($first,$kind)] || ![info exists reach($second,$kind)]} {
                continue
            }
            if {$kind eq "strip"} {
                set apart [expr {[dict get $tracks $first] != [dict get $tracks $second]}]
            } else {
                set apart [expr {[dict get $gate_tracks $first $kind] != [dict get $gate_tracks $second $kind]}]
            }
            if {$apart} {
                set both [concat $reach($first,$kind) $reach($second,$kind)]
                set reach($first,$kind) $both
                set reach($second,$kind) $both
            }
        }
    }

    # tracks
    foreach key [array names reach] {
        lassign [split $key ,] net kind
        if {$kind eq "strip"} {
            set track_y [expr {$y + [dict get $tracks $net]}]
        } else {
            set sign [expr {$kind eq "top" ? 1 : -1}]
            set track_y [expr {$y + $sign * ($contact + [dict get $gate_tracks $net $kind])}]
        }
        set left [tcl::mathfunc::min {*}$reach($key)]
        set right [tcl::mathfunc::max {*}$reach($key)]
        if {$net in {vdd vss}} {
            foreach x $ring {
                draw_via $x $track_y m1 m2
            }
            lassign [sig_power_span $net] left right
        }
        sig_track $net $track_y [expr {$left - 0.2}] [expr {$right + 0.2}]
    }
}

# PART

# Everything is drawn inside one procedure, so that its variables stay out of
# the way of the other parts' scripts sourced in the same session.
proc sig_draw {} {
    global sig_tracks sig_columns sig_buses sig_stacked sig_pins part_box part_pins part_under part_gap cm_lift
    set sig_tracks {}
    set sig_columns {}
    set sig_buses {}
    set sig_stacked {}
    set sig_pins {}

    # INPUT PAIR

    # Two rows crossed (A B B A over B A A B) with a dummy at each end. A dummy
    # shares its neighbour's drain strip, and its gate and outer strip are tied
    # to the same drain, so LVS drops it as a shorted device.
    set pair_rows {
        upper {y 3.2 side top
            strips {fa fa tail fb tail fa fa} gates {fa inp inn inn inp fa}
            tracks {fa 1.6 tail 0 fb -1.6} gate_tracks {inp 3.7 inn 4.7}}
        lower {y -3.2 side bottom
            strips {fb fb tail fa tail fb fb} gates {fb inn inp inp inn fb}
            tracks {fb 1.6 tail 0 fa -1.6} gate_tracks {inn -3.7 inp -4.7}}
    }
    set tail_y -14.0
    set pair_ring [list -14.5 -19.5 14.5 6.5]
    set ring_left [expr {[lindex $pair_ring 0] - 0.085}]
    set ring_right [expr {[lindex $pair_ring 2] + 0.085}]

    foreach {row spec} $pair_rows {
        set y [dict get $spec y]
        set geometry [place_device pair_$row sky130_fd_pr__nfet_01v8_lvt 5 1 6 0 $y]
        set strips [dict get $geometry strips]
        set gates [dict get $geometry gates]
        set contact [dict get $geometry [dict get $spec side]]
        set left [expr {[lindex $strips 0] - 0.25}]
        set right [expr {[lindex $strips end] + 0.25}]

        # drains and sources
        foreach x $strips net [dict get $spec strips] {
            draw_via $x [expr {$y + [dict get $spec tracks $net]}] m1 m2
        }
        foreach {net offset} [dict get $spec tracks] {
            set track($net,$row) [expr {$y + $offset}]
            if {$net eq "tail"} {
                draw_wire m2 0.5 [list $left $track($net,$row) $right $track($net,$row)]
            } else {
                sig_track $net $track($net,$row) $left $right 0.5
            }
        }

        # gates
        foreach x $gates net [dict get $spec gates] {
            if {![dict exists $spec gate_tracks $net]} {
                set strip_x [lindex $strips [expr {$x < 0 ? 0 : "end"}]]
                set sign [expr {$contact > $y ? 1 : -1}]
                draw_wire m1 0.23 [list $x $contact $strip_x $contact \
                    $strip_x [expr {$y + $sign * 2.3}]]
            } else {
                set target [expr {$y + [dict get $spec gate_tracks $net]}]
                draw_wire m1 0.3 [list $x $contact $x $target] "" m2
            }
        }
        foreach {net offset} [dict get $spec gate_tracks] {
            sig_track $net [expr {$y + $offset}] [expr {[lindex $gates 0] - 0.25}] \
                [expr {[lindex $gates end] + 0.25}] 0.5
        }
    }

    # TAIL

    set geometry [place_device tail sky130_fd_pr__nfet_01v8 9 2 12 0 $tail_y]
    set strips [dict get $geometry strips]
    set gates [dict get $geometry gates]
    set contact [dict get $geometry bottom]
    set tail_track [expr {$tail_y + 2.0}]
    set vss_track [expr {$tail_y - 2.0}]
    foreach x $strips net {vss vss tail vss tail vss tail vss tail vss tail vss vss} {
        draw_via $x [expr {$net eq "tail" ? $tail_track : $vss_track}] m1 m2
    }
    draw_wire m2 0.6 [list [lindex $strips 2] $tail_track [lindex $strips end-2] $tail_track]
    draw_via $ring_left $vss_track m1 m2
    draw_via $ring_right $vss_track m1 m2
    sig_track vss $vss_track {*}[sig_power_span vss] 0.6

    # The middle strip has its own via at x = 0, so the tail column lands on
    # both sides of it.
    draw_wire m3 0.5 [list 0 $track(tail,upper) 0 $tail_track]
    foreach row {upper lower} {
        draw_via 0 $track(tail,$row) m2 m3
    }
    draw_wire m3 0.5 [list [lindex $gates 5] $tail_track [lindex $gates 6] $tail_track]
    draw_via [lindex $gates 5] $tail_track m2 m3
    draw_via [lindex $gates 6] $tail_track m2 m3

    # gate and dummies
    foreach x [lrange $gates 1 end-1] {
        draw_via $x $contact m1 m2
    }
    sig_track vbn $contact [expr {$ring_left - 0.2}] [lindex $gates end-1] 0.5
    foreach gate {0 end} strip {0 end} {
        set x [lindex $strips $strip]
        draw_wire m1 0.23 [list [lindex $gates $gate] $contact $x $contact \
            $x [expr {[dict get $geometry strip_bottom] + 0.2}]]
    }

    draw_ring p {*}$pair_ring

    # FOLDING SOURCES, CASCODES, RESET SWITCHES AND LOADS

    # Sources share their vdd strips, A outside and B inside. The cascode
    # halves alternate A B A B in diffusions of their own, with a shorted dummy
    # at each end, so that fa and fb see the same strips. The reset switches are
    # split for the same reason, and each load sits on its own half.
    set pmos_ring {-14.0 9.0 14.0 63.0}
    set pmos_sides [list [expr {[lindex $pmos_ring 0] - 0.085}] [expr {[lindex $pmos_ring 2] + 0.085}]]

    # sources
    sig_row source sky130_fd_pr__pfet_01v8 19 2 51.65 {
        {0 {vdd vdd fa vdd fb vdd fb vdd fa vdd vdd} {vdd vbp vbp vbp vbp vbp vbp vbp vbp vdd}}
    } {vdd 0 fa 1.6 fb -1.6} {vbp {top 0.7}} $pmos_sides

    # cascodes
    sig_row pcas sky130_fd_pr__pfet_01v8_lvt 7.5 0.75 36.35 {
        {-4.615 {fa fa x1p fa} {fa vbpc vbpc}}
        {-1.365 {fb x1n fb} {vbpc vbpc}}
        {1.365 {fa x1p fa} {vbpc vbpc}}
        {4.615 {fb x1n fb fb} {vbpc vbpc fb}}
    } {fa 1.8 x1p 0.6 x1n -0.6 fb -1.8} {vbpc {bottom 0.7}} $pmos_sides

    # reset switches
    sig_row reset_p sky130_fd_pr__pfet_01v8 5 0.15 27.2 {
        {-1.65 {outp outn outp} {rstb rstb}}
        {1.65 {outn outp outn} {rstb rstb}}
    } {x1p 1.2 x1n 0.4 outp -0.4 outn -1.2} {rstb {top 0.7 bottom 0.7}} $pmos_sides

    sig_row reset_x1p sky130_fd_pr__pfet_01v8 4 0.15 27.2 {
        {0 {x1p x1n} {rstb}}
    } {x1p 1.2 x1n 0.4} {rstb {top 1.2}} $pmos_sides

    # loads, dummy gates on vdd
    sig_row load sky130_fd_pr__pfet_01v8_lvt 10.75 0.5 16.5 {
        {-4.775 {vdd vdd outp vdd outp vdd outp vdd outp vdd vdd} {vdd vctl vctl vctl vctl vctl vctl vctl vctl vdd}}
        {4.775 {vdd vdd outn vdd outn vdd outn vdd outn vdd vdd} {vdd vctl vctl vctl vctl vctl vctl vctl vctl vdd}}
    } {outp 1.0 outn 1.0 vdd -1.0} {vctl {top 0.7} vdd {bottom 0.7}} $pmos_sides

    draw_ring n {*}$pmos_ring

    # DRIVERS, RESET SWITCHES, CASCODES AND SINKS

    set nmos_ring {-14.5 -63.2 14.5 -21.5}
    set nmos_sides [list [expr {[lindex $nmos_ring 0] - 0.085}] [expr {[lindex $nmos_ring 2] + 0.085}]]

    # drivers, dummy gates on vss
    sig_row driver sky130_fd_pr__nfet_01v8 4.75 0.5 -25.6 {
        {-4.6 {vss vss outp vss outp vss outp vss outp vss vss} {vss x1p x1p x1p x1p x1p x1p x1p x1p vss}}
        {4.6 {vss vss outn vss outn vss outn vss outn vss vss} {vss x1n x1n x1n x1n x1n x1n x1n x1n vss}}
    } {outp 1.2 outn 1.2 vss -1.2} {x1p {top 0.7} x1n {top 0.7} vss {bottom 0.7}} $nmos_sides

    # reset switches
    sig_row reset_n sky130_fd_pr__nfet_01v8_lvt 5 0.15 -33.5 {
        {-1.03 {outp outn} {rst}}
        {1.03 {outp outn} {rst}}
    } {x1p 0.5 x1n -0.5 outp 1.7 outn -1.7} {rst {top 0.7}} $nmos_sides

    sig_row reset_x1n sky130_fd_pr__nfet_01v8_lvt 2 0.15 -33.5 {
        {0 {x1p x1n} {rst}}
    } {x1p 0.5 x1n -0.5} {rst {top 2.2}} $nmos_sides

    # cascodes, A B B A
    sig_row ncas sky130_fd_pr__nfet_01v8 8 0.2 -42.2 {
        {-3.775 {sa sa x1p sa x1p sa} {sa vbnc vbnc vbnc vbnc}}
        {0 {sb x1n sb x1n sb x1n sb x1n sb} {vbnc vbnc vbnc vbnc vbnc vbnc vbnc vbnc}}
        {3.775 {sa x1p sa x1p sa sa} {vbnc vbnc vbnc vbnc sa}}
    } {x1p 2.4 x1n 0.8 sa -0.8 sb -2.4} {vbnc {bottom 0.7 top 0.7}} $nmos_sides

    # The sinks alternate A B A B, each finger in its own diffusion and the end
    # ones shared with their dummies, so that the row mirrors onto itself with A
    # and B swapped and sa and sb see the same strips. The end fingers share
    # their source with the dummy, so the dummy gates are tied to da and db and
    # add nothing to sa and sb.
    set sink_y -55.7
    sig_row sink sky130_fd_pr__nfet_01v8 13 3 $sink_y {
        {-7.465 {da da sa} {da cmn}}
        {-1.94 {db sb} {cmn}}
        {1.94 {sa da} {cmn}}
        {7.465 {sb db db} {cmn db}}
    } {da 2.4 db 0.8 sa -0.8 sb -2.4} {cmn {top 0.7}} $nmos_sides

    # degeneration resistors
    foreach name {R_sinka R_sinkb} net {da db} side {-1 1} {
        set x [expr {12.5 * $side}]
        lassign [sig_place_resistor $name 1 4.5 $x $sink_y] upper lower
        set track_y [expr {$sink_y + ($net eq "da" ? 2.4 : 0.8)}]
        draw_via $x $upper m1 m2
        draw_wire m2 0.4 [list $x $upper $x $track_y]
        sig_track $net $track_y [expr {min($x, 0)}] [expr {max($x, 0)}]
        draw_wire m1 0.4 [list $x $lower [lindex $nmos_sides [expr {$side > 0}]] $lower]
    }

    draw_ring p {*}$nmos_ring

    # X1 AND OUTPUT CAPACITORS

    # One column of units on each side, mirrored, lies over the ring edges,
    # where the rows have only m1 and m2. The B units are flipped, so both
    # bottom-plate contacts face the middle. The bottom plates (vss) are joined
    # into one sheet with the outer vss column, and the top plates leave
    # outwards on m4 for the x1 and output columns.
    set side_unit 11.93
    set side_pitch 12.8
    set side_top 47.0
    set side_inner 13.65
    set side_half [expr {($side_unit + 1.86) / 2.0}]
    set side_x [expr {$side_inner + $side_half}]
    set side_columns {x1 30.0 out 31.5}
    set side_units {x1 x1 x1 x1 out out out out out}
    set side_bottom [expr {$side_top - ([llength $side_units] - 1) * $side_pitch - $side_unit - 0.4}]

    foreach half {a b} sign {-1 1} {
        set x [expr {$sign * $side_x}]
        set nets [dict create x1 [expr {$half eq "a" ? "x1p" : "x1n"}] \
            out [expr {$half eq "a" ? "outp" : "outn"}]]
        set count [dict create x1 0 out 0]
        foreach kind $side_units row {0 1 2 3 4 5 6 7 8} {
            set y [expr {$side_top - $side_unit / 2.0 - 0.2 - $row * $side_pitch}]
            set index [dict get $count $kind]
            dict incr count $kind
            sig_place_capacitor C_${kind}${half}_$index $side_unit $side_unit $x $y [expr {$half eq "b"}]
            set net [dict get $nets $kind]
            set plate [expr {$sign * ($side_inner + $side_half * 2 - 1.5)}]
            set column [expr {$sign * [dict get $side_columns $kind]}]
            sig_bus $net $y [expr {min($plate, $column)}] [expr {max($plate, $column)}]

            # vss sheet
            if {$row > 0} {
                set gap_top [expr {$y + $side_unit / 2.0 + 0.2}]
                paint_rect m3 [expr {$x - $side_half}] $gap_top [expr {$x + $side_half}] \
                    [expr {$gap_top + $side_pitch - $side_unit - 0.4}]
            }
        }

        # x1 column, joined to the middle one under the caps
        set net [dict get $nets x1]
        set column [expr {$sign * [dict get $side_columns x1]}]
        sig_column $net $column
        sig_track $net -20.5 [expr {min($sign * 5.0, $column)}] [expr {max($sign * 5.0, $column)}]
    }

    # AHUJA CAPACITORS

    # Four units a side, crossed in two rows. Bottom plates (sa, sb) meet on two
    # m3 bars in the channel between rows: the nearer bar by a plate stub, the
    # farther one by an m4 stub from the plate's contact. Top plates (outp, outn)
    # leave on m4 for m5 bars outside the rows, joined over the end units, outp
    # on the left and outn on the right.
    # The array lies in the empty space under the common-mode part, which is
    # placed to the right of this part and drawn before it, so its box is read
    # here. sa and sb come out of the sink row on m2 and drop onto the left ends
    # of their bars.
    set unit 14.0
    lassign $part_box(cm) cm_left cm_bottom cm_right cm_top
    set part_half [expr {[lindex [sig_power_span vdd] 1] + 1.0}]
    set cap_x [expr {$part_half + $part_gap + ($cm_right - $cm_left) / 2.0}]

    # kit unit
    set overhang 0.2                                  ;# bottom plate beyond the capm
    set unit_width [expr {$unit + $overhang + 1.66}]  ;# 1.66 on the contact side
    set capm_clear 1.34                               ;# capm to m3 of another net

    # Each capm faces the contact strip of its neighbour, which is another net.
    set cap_gap [expr {$capm_clear - $overhang + 0.1}]
    set cap_pitch [expr {$unit_width + $cap_gap}]

    # channel and bars
    set bar_offset 0.6
    set bar_width 0.8
    set channel [expr {$bar_offset + $bar_width / 2.0 + $capm_clear + 0.2}]
    set row_offset [expr {$unit / 2.0 + $channel}]
    set capm_edge [expr {$row_offset + $unit / 2.0}]
    set m5_width 2.0
    set m5_space 1.6
    set near_bar [expr {$capm_edge + 2.2}]
    set far_bar [expr {$near_bar + $m5_width + $m5_space}]

    # The upper row's outer bar stays one part gap under the common-mode part.
    set part_top [expr {[lindex $pmos_ring 3] + 0.5}]
    set cap_y [expr {$part_top + $cm_lift - ($cm_top - $cm_bottom) - $part_gap - $far_bar - $m5_width / 2.0}]
    set cap_rows {
        0 {units {a b b a} side 1}
        1 {units {b a a b} side -1}
    }
    set cap_net {a {bottom sa top outp} b {bottom sb top outn}}
    set bottom_bars [dict create sa [expr {$cap_y + $bar_offset}] sb [expr {$cap_y - $bar_offset}]]
    set top_bars [dict create \
        0,outp [expr {$cap_y + $near_bar}] 0,outn [expr {$cap_y + $far_bar}] \
        1,outn [expr {$cap_y - $near_bar}] 1,outp [expr {$cap_y - $far_bar}]]

    foreach {row spec} $cap_rows {
        set side [dict get $spec side]
        set y [expr {$cap_y + $side * $row_offset}]
        foreach half {a b} {
            set unit_count($half) 0
        }
        foreach half [dict get $spec units] column {0 1 2 3} {
            set x [expr {$cap_x + ($column - 1.5) * $cap_pitch}]
            set net [dict get $cap_net $half top]
            set cap [place_capacitor C_comp${half}_[incr unit_count($half)]_$row $unit $unit $x $y]
            set centre [dict get $cap centre]
            lappend cap_edges [lindex [dict get $cap box] 0] [lindex [dict get $cap box] 2]

            # bottom plate into the channel
            set bottom_net [dict get $cap_net $half bottom]
            set bar [dict get $bottom_bars $bottom_net]
            if {($bar - $cap_y) * $side > 0} {
                set edge [dict get $cap [expr {$side > 0 ? "plate_bottom" : "plate_top"}]]
                paint_rect m3 [expr {$centre - 1.5}] $edge [expr {$centre + 1.5}] \
                    [expr {$bar - $bar_width / 2.0 * $side}]
            } else {
                # Both rows reach across in the middle columns, so the two stubs
                # step apart, mirrored, halfway between the contact and the
                # nearer bar.
                set x_contact [dict get $cap contact]
                set edge [dict get $cap [expr {$side > 0 ? "contact_bottom" : "contact_top"}]]
                set step [expr {($edge + $cap_y + $side * ($bar_offset + $bar_width / 2.0)) / 2.0}]
                set x_step [expr {$x_contact + $side}]
                draw_wire m4 0.48 [list $x_contact $edge $x_contact $step $x_step $step $x_step $bar] "" m3
            }

            # Magic refuses a via4 over the kit's top-plate contact in a subcell,
            # so the top plate leaves on m4 and drops its via outside.
            set bar [dict get $top_bars $row,$net]
            draw_wire m4 1.18 [list $centre [expr {$y + $side * ($unit / 2.0 - 0.5)}] $centre $bar] "" m5
        }
    }

    set array_left [tcl::mathfunc::min {*}$cap_edges]
    set array_right [tcl::mathfunc::max {*}$cap_edges]

    # Every m5 bar runs from the join of its net to the m5 spacing short of the
    # other join, so that outp and outn carry bars of one length.
    set reach [expr {$array_right - $cap_x - $m5_width / 2.0}]
    set joins [dict create outp [expr {$cap_x - $reach}] outn [expr {$cap_x + $reach}]]
    set short [expr {$m5_width + $m5_space}]
    set bar_ends {}
    dict for {key bar} $top_bars {
        lassign [split $key ,] row net
        set start [dict get $joins $net]
        set end [expr {2 * $cap_x - $start + ($start < $cap_x ? -$short : $short)}]
        draw_wire m5 $m5_width [list $start $bar $end $bar]
        dict set bar_ends $key [expr {min($start, $end)}]
    }
    dict for {net x} $joins {
        draw_wire m5 $m5_width [list $x [dict get $top_bars 0,$net] $x [dict get $top_bars 1,$net]]
    }

    # sa and sb columns between the cascode and sink rows
    set sa_x -0.5
    set sb_x 0.5
    sig_column sa $sa_x
    sig_column sb $sb_x

    # The sink tracks run out past the power column on m2, under the side
    # units, and rise or drop on m3 to the left ends of the bars. The net that
    # moves across the other's track level turns nearer the part, so that
    # neither column crosses the other net's track or bar.
    set sink_tracks [dict create sa [expr {$sink_y - 0.8}] sb [expr {$sink_y - 2.4}]]
    set inner [expr {$part_half - 1.45}]
    set outer [expr {$part_half - 0.25}]
    if {$cap_y + 1.0 < $sink_y - 2.4} {
        set drops [dict create sa $outer sb $inner]
    } elseif {$cap_y - 1.0 > $sink_y - 0.8} {
        set drops [dict create sa $inner sb $outer]
    } else {
        error "the Ahuja bars at $cap_y cross the sink tracks"
    }
    dict for {net bar} $bottom_bars {
        set x [dict get $drops $net]
        set sink_track [dict get $sink_tracks $net]
        sig_track $net $sink_track 0 [expr {$x + 0.25}]
        sig_column $net $x [expr {min($bar, $sink_track)}] [expr {max($bar, $sink_track)}]
        draw_wire m3 $bar_width [list $x $bar [expr {$array_right - 0.4}] $bar]
    }

    # The upper row's bars run on over the signal path to the output columns,
    # outp to its own column and outn back by the same length, so that both
    # outputs carry the same wire.
    set out_x [dict get $side_columns out]
    set outp_bar [dict get $top_bars 0,outp]
    set outn_bar [dict get $top_bars 0,outn]
    set run [expr {[dict get $joins outp] + $out_x}]
    draw_wire m5 $m5_width [list -$out_x $outp_bar [dict get $joins outp] $outp_bar]
    set outn_end [dict get $bar_ends 0,outn]
    draw_wire m5 $m5_width [list [expr {$outn_end - $run}] $outn_bar $outn_end $outn_bar]
    foreach net {outp outn} sign {-1 1} {
        set x [expr {$sign * $out_x}]
        sig_column $net $x "" pin
        draw_via $x [dict get $top_bars 0,$net] m3 m5
        lappend sig_stacked [list $net $x [dict get $top_bars 0,$net]]
    }

    # COLUMNS

    set centre_pins {inp -1 inn 1 fa -3 fb 3 x1p -5 x1n 5 vbp -7 vbpc 7 vbnc -9 cmn 9
        vbn -11 rst 11 rstb -13 vctl 13}
    foreach {net x} $centre_pins {
        sig_column $net $x "" pin
    }
    foreach x [sig_power_span vss] {
        sig_column vss $x $side_bottom pin 2.0
    }
    foreach x [sig_power_span vdd] {
        sig_column vdd $x "" pin 2.0
    }

    # PINS

    sig_route $part_top
    foreach {net x} $centre_pins {
        sig_pin $net $x $part_top
    }
    foreach net {outp outn} sign {-1 1} {
        sig_pin $net [expr {$sign * [dict get $side_columns out]}] $part_top
    }
    foreach net {vss vdd} {
        foreach x [sig_power_span $net] {
            sig_pin $net $x $part_top 2.0
        }
    }

    # internal nets, named for extraction
    foreach {net layer x y} [list sa m3 $sa_x -50.0 sb m3 $sb_x -50.0 tail m3 0 -8.0 \
            da m2 -8.0 [expr {$sink_y + 2.4}] db m2 8.0 [expr {$sink_y + 0.8}]] {
        pin $net $layer $x $y
    }

    set part_box(sig) [list [ongrid -$part_half] [ongrid [expr {$side_bottom - 0.25}]] \
        [ongrid $part_half] $part_top]
    set part_under(sig) [list [ongrid $array_left] \
        [ongrid [expr {[dict get $top_bars 1,outp] - $m5_width / 2.0}]] \
        [ongrid $array_right] [ongrid [expr {[dict get $top_bars 0,outn] + $m5_width / 2.0}]]]
    set part_pins(sig) $sig_pins
}

sig_draw
