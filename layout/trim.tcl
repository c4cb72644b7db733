# PROCEDURES

# res_high_po of 0.35 um, nx bodies side by side in one kit cell. Each body
# extracts as its own resistor. Returns the body x positions and the y of the
# end contacts' metal centres.
proc trim_place_resistor {name l nx x y} {
    set cell [string map {. p} sky130_fd_pr__res_high_po_0p35_l${l}_nx${nx}]
    set params [dict merge [sky130::sky130_fd_pr__res_high_po_0p35_defaults] \
        [dict create w 0.35 l $l nx $nx guard 0]]
    if {[cellname list exists $cell] eq "0"} {
        cellname create $cell
        pushstack $cell
        sky130::sky130_fd_pr__res_high_po_0p35_draw $params
        property library sky130
        property gencell sky130_fd_pr__res_high_po_0p35
        property parameters $params
        popstack
    }
    centre_box $x $y 0 0
    getcell $cell child 0 0
    identify $name
    # body width and the kit's res_spacing
    set pitch 0.83
    set bodies {}
    for {set k 0} {$k < $nx} {incr k} {
        lappend bodies [expr {$x + ($k - ($nx - 1) / 2.0) * $pitch}]
    }
    return [dict create bodies $bodies pitch $pitch \
        top [expr {$y + $l / 2.0 + 1.0}] bottom [expr {$y - $l / 2.0 - 1.0}]]
}

proc trim_hline {layer width x1 x2 y} {
    draw_wire $layer $width [list $x1 $y $x2 $y]
}

proc trim_vline {layer width x y1 y2} {
    draw_wire $layer $width [list $x $y1 $x $y2]
}

# A via1 whose first and second metal extend along a narrow strip, for
# strips closer than the kit's via1 pads allow
proc trim_strip_via {x y} {
    centre_box $x $y 0.26 0.26
    paint via1
    centre_box $x $y 0.26 0.36
    paint m1
    paint m2
}

# An unused gate contact of a short gate is below the first-metal minimum
# area, so it is widened.
proc trim_contact_pad {x y} {
    paint_rect m1 [expr {$x - 0.25}] [expr {$y - 0.115}] [expr {$x + 0.25}] [expr {$y + 0.115}]
}

# A dummy's gate contact joined on first metal to its outer strip. LVS
# drops a dummy only when drain, gate and source are one net.
proc trim_tie_dummy {gate strip contact strip_end} {
    paint_rect m1 $gate [expr {$contact - 0.115}] \
        [expr {$strip + ($strip > $gate ? 0.115 : -0.115)}] [expr {$contact + 0.115}]
    paint_rect m1 [expr {$strip - 0.115}] $contact [expr {$strip + 0.115}] $strip_end
}

# Substrate tap strip, drawn as a side of the kit's guard ring
proc trim_tap_row {x1 x2 y} {
    paint_rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    paint_rect psd $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    paint_rect psc [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# GEOMETRY

set ring_right 93.5

set unit_pitch_x 8.9
set unit_pitch_y 1.65
set unit_x0 5.2
set unit_y0 54.5
set unit_gap 0.75
set unit_columns 9
set unit_rows 23

set channel {tgate 85.6 tref 86.4 trep_k 87.2 trep_g 88.0 trep_a 88.8 trep_b 89.6 vbn 90.9 vcm 93.0}
proc trim_channel {net} {
    global channel
    dict get $channel $net
}

proc trim_to_channel {net y} {
    global channel_points
    draw_via [trim_channel $net] $y m2 m3
    lappend channel_points($net) $y
}

# RESISTORS AND FILTER CAPACITOR

# The divider is one row of 44 bodies of 31 um, two to a schematic unit,
# joined alternately at the bottom and the top. vss is at the left end, and
# the top end of the last body is vcm.
set divider [trim_place_resistor r_tdiv 31 44 20.5 19.0]
set filter [trim_place_resistor r_tfilt 25 4 41.4 22.0]
set bodies [dict get $divider bodies]
set res_top [dict get $divider top]
set res_bottom [dict get $divider bottom]
for {set k 0} {$k < 43} {incr k} {
    set y [expr {$k % 2 == 0 ? $res_bottom : $res_top}]
    trim_hline m1 0.3 [lindex $bodies $k] [lindex $bodies [expr {$k + 1}]] $y
}
set filter_bodies [dict get $filter bodies]
set filter_top [dict get $filter top]
set filter_bottom [dict get $filter bottom]
for {set k 0} {$k < 3} {incr k} {
    set y [expr {$k % 2 == 0 ? $filter_bottom : $filter_top}]
    trim_hline m1 0.3 [lindex $filter_bodies $k] [lindex $filter_bodies [expr {$k + 1}]] $y
}

# vss end to the ring
trim_hline m1 0.3 -0.085 [lindex $bodies 0] $res_top

# Taps rise to second-metal lines that run right. The leftmost tap takes
# the highest line, so that no riser crosses a line.
set tdrive_x [expr {([lindex $bodies 41] + [lindex $bodies 42]) / 2.0}]
set res_lines [list \
    tdrive $tdrive_x 40.6 \
    vcm [lindex $bodies 43] 39.8 \
    tgate [lindex $filter_bodies 0] 39.0 \
    tref [lindex $filter_bodies 3] 38.2]
foreach {net x y} $res_lines {
    draw_via $x $res_top m1 m2
    trim_vline m2 0.3 $x $res_top $y
    set line($net) $y
    set line_x($net) $x
}
trim_hline m2 0.3 $line_x(tdrive) 55.0 $line(tdrive)
foreach net {vcm tgate tref} {
    trim_hline m2 0.3 $line_x($net) [trim_channel $net] $line($net)
    trim_to_channel $net $line($net)
}

# Four units of C_tfilt over the divider. Bottom plates are joined on third
# metal and taken to the ring, top plates on fourth metal to the channel.
set cap_unit 15.68
set cap_columns {11.0 30.5}
set cap_rows {10.0 29.0}
set cap_bar_y 19.5
set index 0
foreach y $cap_rows {
    foreach x $cap_columns {
        set cap [place_capacitor c_tfilt_$index $cap_unit $cap_unit $x $y]
        set cap_centre($index) [dict get $cap centre]
        set cap_box($index) [dict get $cap box]
        incr index
    }
}
foreach lower {0 1} upper {2 3} {
    draw_wire m4 1.18 [list $cap_centre($lower) $cap_bar_y $cap_centre($lower) \
        [expr {[lindex $cap_rows 0] + $cap_unit / 2.0 - 0.5}]]
    draw_wire m4 1.18 [list $cap_centre($upper) $cap_bar_y $cap_centre($upper) \
        [expr {[lindex $cap_rows 1] - $cap_unit / 2.0 + 0.5}]]
}
trim_hline m4 1.18 $cap_centre(0) [trim_channel tgate] $cap_bar_y
draw_via [trim_channel tgate] $cap_bar_y m3 m4
lappend channel_points(tgate) $cap_bar_y
foreach left {0 2} right {1 3} y $cap_rows {
    paint_rect m3 [expr {[lindex $cap_box($left) 2] - 0.5}] [expr {$y - 1.5}] \
        [expr {[lindex $cap_box($right) 0] + 0.5}] [expr {$y + 1.5}]
    paint_rect m3 -0.085 [expr {$y - 1.0}] [expr {[lindex $cap_box($left) 0] + 0.5}] [expr {$y + 1.0}]
    draw_via 0.1 $y m1 m3
}

# REPLICA PAIR, TAIL AND SOURCE BIAS

# Tail row with a dummy at each end, sources and drains on two second-metal
# lanes over the row, gates strapped over the bottom contacts (vbn). Each
# dummy gate is tied to its outer strip, vss on the left and trep_s on the
# right, since five fingers leave the two ends on different nets.
set tail_y 8.0
set geometry [place_device m_treptail sky130_fd_pr__nfet_01v8 9 2 7 55.0 $tail_y]
set strips [dict get $geometry strips]
set gates [dict get $geometry gates]
set contact [dict get $geometry bottom]
set tail_lanes [dict create vss [expr {$tail_y - 2.0}] trep_s [expr {$tail_y + 2.0}]]
foreach x $strips net {vss vss trep_s vss trep_s vss trep_s trep_s} {
    draw_via $x [dict get $tail_lanes $net] m1 m2
}
trim_hline m2 0.3 [lindex $strips 2] [lindex $strips 7] [dict get $tail_lanes trep_s]
trim_hline m2 0.3 [lindex $strips 0] $ring_right [dict get $tail_lanes vss]
draw_via $ring_right [dict get $tail_lanes vss] m1 m2
foreach x [lrange $gates 1 5] {
    draw_via $x $contact m1 m2
}
trim_hline m2 0.3 [lindex $gates 1] [lindex $gates 5] $contact
set strip_end [expr {$tail_y - 4.4}]
trim_tie_dummy [lindex $gates 0] [lindex $strips 0] $contact $strip_end
trim_tie_dummy [lindex $gates 6] [lindex $strips 7] $contact $strip_end

# vbn leaves on third metal past the right dummy
draw_via [lindex $gates 5] $contact m2 m3
trim_hline m3 0.3 [lindex $gates 5] [trim_channel vbn] $contact
lappend channel_points(vbn) $contact

set geometry [place_device m_trepbiasn sky130_fd_pr__nfet_01v8 9 2 1 68.0 $tail_y]
set strips [dict get $geometry strips]
draw_via [lindex $strips 0] [dict get $tail_lanes vss] m1 m2
draw_via [lindex $strips 1] [dict get $tail_lanes trep_s] m1 m2
trim_hline m2 0.3 [lindex $strips 1] [trim_channel trep_g] [dict get $tail_lanes trep_s]
trim_to_channel trep_g [dict get $tail_lanes trep_s]
draw_via [lindex [dict get $geometry gates] 0] $contact m1 m3

# Pair row: dummy A B B A dummy, as the input pair. vcm gates are strapped
# over the top contacts and tdrive gates over the bottom ones.
set pair_y 22.0
set geometry [place_device m_trep_pair sky130_fd_pr__nfet_01v8_lvt 5 1 6 55.0 $pair_y]
set strips [dict get $geometry strips]
set gates [dict get $geometry gates]
set pair_lanes [dict create trep_a [expr {$pair_y + 1.2}] trep_s $pair_y trep_b [expr {$pair_y - 1.2}]]
foreach x $strips net {trep_a trep_a trep_s trep_b trep_s trep_a trep_a} {
    draw_via $x [dict get $pair_lanes $net] m1 m2
}
trim_hline m2 0.3 [lindex $strips 0] [trim_channel trep_a] [dict get $pair_lanes trep_a]
trim_to_channel trep_a [dict get $pair_lanes trep_a]
trim_hline m2 0.3 [lindex $strips 3] [trim_channel trep_b] [dict get $pair_lanes trep_b]
trim_to_channel trep_b [dict get $pair_lanes trep_b]
trim_hline m2 0.3 [lindex $strips 2] 58.0 [dict get $pair_lanes trep_s]
draw_via 58.0 [dict get $pair_lanes trep_s] m2 m3
trim_vline m3 0.3 58.0 [dict get $tail_lanes trep_s] [dict get $pair_lanes trep_s]
draw_via 58.0 [dict get $tail_lanes trep_s] m2 m3

set top [dict get $geometry top]
set bottom [dict get $geometry bottom]
foreach index {1 4} {
    draw_via [lindex $gates $index] $top m1 m2
}
trim_hline m2 0.3 [lindex $gates 1] [lindex $gates 4] $top
foreach index {2 3} {
    draw_via [lindex $gates $index] $bottom m1 m2
}
trim_hline m2 0.3 [lindex $gates 2] [lindex $gates 3] $bottom

# dummy gates to their outer strips (trep_a)
set strip_end [expr {$pair_y - 2.4}]
trim_tie_dummy [lindex $gates 0] [lindex $strips 0] $bottom $strip_end
trim_tie_dummy [lindex $gates 5] [lindex $strips 6] $bottom $strip_end

# gate lines from the divider
set vcm_drop 56.3
draw_via $vcm_drop $line(vcm) m2 m3
trim_vline m3 0.3 $vcm_drop $top $line(vcm)
draw_via $vcm_drop $top m2 m3
set tdrive_drop 55.0
draw_via $tdrive_drop $line(tdrive) m2 m3
trim_vline m3 0.3 $tdrive_drop $bottom $line(tdrive)
draw_via $tdrive_drop $bottom m2 m3

# SUBTRACTING MIRROR

# Two rows crossed (A B B A over B A A B, A the diode M_trepmira) with a
# dummy at each end. Pairs of fingers share a drain strip.
set mirror_rows {
    lower {y 44.5 drains {trep_k tref tref trep_k}}
    upper {y 51.0 drains {tref trep_k trep_k tref}}
}
foreach {row spec} $mirror_rows {
    set y [dict get $spec y]
    set geometry [place_device m_trepmir_$row sky130_fd_pr__nfet_01v8 4 8 10 42.5 $y]
    set strips [dict get $geometry strips]
    set gates [dict get $geometry gates]
    set lanes [dict create vss [expr {$y - 1.2}] trep_k $y tref [expr {$y + 1.2}]]
    set nets [list vss vss]
    foreach drain [dict get $spec drains] {
        lappend nets $drain vss
    }
    lappend nets vss
    foreach x $strips net $nets {
        draw_via $x [dict get $lanes $net] m1 m2
    }
    trim_hline m2 0.3 -0.085 $ring_right [dict get $lanes vss]
    draw_via -0.085 [dict get $lanes vss] m1 m2
    draw_via $ring_right [dict get $lanes vss] m1 m2
    foreach net {trep_k tref} {
        trim_hline m2 0.3 [lindex $strips 2] [trim_channel $net] [dict get $lanes $net]
        trim_to_channel $net [dict get $lanes $net]
    }

    # gates, dummies to vss
    set top [dict get $geometry top]
    set bottom [dict get $geometry bottom]
    foreach x [lrange $gates 1 end-1] {
        draw_via $x $top m1 m2
    }
    trim_hline m2 0.3 [lindex $gates 1] [trim_channel trep_k] $top
    trim_to_channel trep_k $top
    foreach x [list [lindex $gates 0] [lindex $gates end]] {
        draw_via $x $bottom m1 m2
        trim_vline m2 0.26 $x $bottom [dict get $lanes vss]
    }
}

trim_tap_row 1.0 84.0 47.75
trim_tap_row 46.0 70.0 16.0

# UNIT ARRAY

# Column c and row r count from the centre. Each bit's units are placed
# symmetrically about the centre unit (bit 0), so linear gradients cancel for
# every bit. The outer ring of cells and the two ends of the centre row are
# dummies.
proc trim_unit_net {c r} {
    if {abs($c) > 3 || abs($r) > 10} {
        return vss
    }
    set distance [expr {abs($r)}]
    switch [expr {abs($c)}] {
        0 {
            if {$distance == 0} {return tu0}
            if {$distance == 1} {return tu1}
            if {$distance <= 3} {return tu2}
            if {$distance <= 7} {return tu3}
            return trefd
        }
        1 {
            if {$distance % 2 == 0 && $distance > 0 && $distance <= 8} {return tu4}
            return trefd
        }
        2 {
            if {$distance == 0 || $distance == 5 || $distance == 10} {return trefd}
            return tu5
        }
        3 {
            if {$distance == 0} {return vss}
            return trefd
        }
    }
}

# m3 track offsets within a column
set unit_tracks {tu0 -3 tu1 -2 tu2 -1 tu3 0 tu4 0 tu5 0 trefd 1 tgate 2 tref 3}

# Two tap rows split the array at r = -5.5 and 5.5 for latch-up spacing.
proc trim_unit_y {j} {
    global unit_y0 unit_pitch_y unit_gap
    set y [expr {$unit_y0 + $j * $unit_pitch_y}]
    if {$j >= 6} {
        set y [expr {$y + $unit_gap}]
    }
    if {$j >= 17} {
        set y [expr {$y + $unit_gap}]
    }
    return $y
}

set bus_y0 [expr {[trim_unit_y 22] + 2.2}]
set bus_order {tref tgate trefd tu5 tu4 tu3 tu2 tu1 tu0}
foreach net $bus_order {
    set bus($net) [expr {$bus_y0 + 0.8 * [lsearch $bus_order $net]}]
    set bus_ends($net) {}
}

set unit_count 0
set reference_count 0
for {set i 0} {$i < $unit_columns} {incr i} {
    set c [expr {$i - 4}]
    set xc [expr {$unit_x0 + $i * $unit_pitch_x}]
    for {set j 0} {$j < $unit_rows} {incr j} {
        set r [expr {$j - 11}]
        set yc [trim_unit_y $j]
        set net [trim_unit_net $c $r]
        if {$net eq "vss"} {
            set name m_dummy_${i}_$j
        } elseif {$net eq "trefd"} {
            set name m_tref_$reference_count
            incr reference_count
        } else {
            set name m_unit_[string index $net 2]_$unit_count
            incr unit_count
        }
        set geometry [place_device $name sky130_fd_pr__nfet_01v8 0.5 8 1 $xc $yc]
        lassign [dict get $geometry strips] drain source
        set gate_y [dict get $geometry top]
        set lane [expr {$yc - 0.6}]
        draw_via $source $yc m1 m2
        trim_vline m2 0.26 $source $yc $lane
        if {$net eq "vss"} {
            draw_via $drain $yc m1 m2
            trim_vline m2 0.26 $drain $yc $lane
            draw_via $xc $gate_y m1 m2
            set next [expr {$j < $unit_rows - 1 ? [trim_unit_y [expr {$j + 1}]] : $yc + $unit_pitch_y}]
            trim_vline m2 0.26 $xc $gate_y [expr {$next - 0.6}]
            continue
        }
        set gate [expr {$net eq "trefd" ? "tref" : "tgate"}]
        set track_x [expr {$xc + [dict get $unit_tracks $net]}]
        draw_via $drain $yc m1 m2
        trim_hline m2 0.3 $drain $track_x $yc
        draw_via $track_x $yc m2 m3
        set gate_x [expr {$xc + [dict get $unit_tracks $gate]}]
        draw_via $gate_x $gate_y m1 m3
        foreach {n x y} [list $net $track_x $yc $gate $gate_x $gate_y] {
            if {![info exists track_bottom($n,$i)] || $y < $track_bottom($n,$i)} {
                set track_bottom($n,$i) $y
                set track_x_of($n,$i) $x
            }
        }
    }
}

# vss lanes, one under every row and one over the top row
for {set j 0} {$j <= $unit_rows} {incr j} {
    if {$j < $unit_rows} {
        set y [expr {[trim_unit_y $j] - 0.6}]
    } else {
        set y [expr {[trim_unit_y [expr {$j - 1}]] + $unit_pitch_y - 0.6}]
    }
    trim_hline m2 0.3 -0.085 $ring_right $y
    draw_via -0.085 $y m1 m2
    draw_via $ring_right $y m1 m2
}
foreach j {5 16} {
    trim_tap_row 1.0 81.0 [expr {[trim_unit_y $j] + 1.05}]
}

# tracks up to the buses
foreach key [array names track_bottom] {
    lassign [split $key ,] net i
    set x $track_x_of($key)
    trim_vline m3 0.3 $x $track_bottom($key) $bus($net)
    draw_via $x $bus($net) m2 m3
    lappend bus_ends($net) $x
}

# CASCODES

# One row: the reference cascode, then the bit cascodes with their gates on
# one strap (tgate). Each source lane drops to its bus through a riser placed
# between the array's track groups.
set cascode_y [expr {$bus(tu0) + 3.2}]
set cascodes {
    m_trefcas   {nf 41 w 4 left 2.0   source trefd drain tref source_x 0.9   drain_x 35.9}
    m_tcas5     {nf 16 w 4 left 37.6  source tu5 drain tw5 source_x 45.0  drain_x 49.5}
    m_tcas4     {nf 8  w 4 left 51.5  source tu4 drain tw4 source_x 54.0  drain_x 57.5}
    m_tcas3     {nf 4  w 4 left 59.0  source tu3 drain tw3 source_x 63.0  drain_x 61.5}
    m_tcas2     {nf 2  w 4 left 71.6  source tu2 drain tw2 source_x 72.0  drain_x 73.1}
    m_tcas1     {nf 1  w 4 left 74.6  source tu1 drain tw1 source_x 74.75 drain_x 75.55}
    m_tcas0     {nf 1  w 2 left 76.9  source tu0 drain tw0 source_x 77.05 drain_x 77.85}
}
set gate_y [expr {$cascode_y + 2.275}]
set tgate_riser 36.8
foreach {name spec} $cascodes {
    dict with spec {}
    set width [expr {$nf * 0.79 + 0.29}]
    set x [expr {$left + $width / 2.0}]
    # the narrow cascode is raised so that its top contacts meet the strap
    set y [expr {$gate_y - $w / 2.0 - 0.275}]
    set geometry [place_device $name sky130_fd_pr__nfet_01v8_lvt $w 0.5 $nf $x $y]
    set strips [dict get $geometry strips]
    set offset [expr {$w / 4.0 - 0.1}]
    set drain_lane [expr {$y + $offset}]
    set source_lane [expr {$y - $offset}]
    for {set k 0} {$k <= $nf} {incr k} {
        draw_via [lindex $strips $k] [expr {$k % 2 == 0 ? $drain_lane : $source_lane}] m1 m2
    }
    foreach x_gate [dict get $geometry gates] {
        draw_via $x_gate $gate_y m1 m2
    }
    trim_hline m2 0.3 [expr {min($source_x, [lindex $strips 0])}] \
        [expr {max($source_x, [lindex $strips end])}] $source_lane
    trim_hline m2 0.3 [expr {min($drain_x, [lindex $strips 0])}] \
        [expr {max($drain_x, [lindex $strips end])}] $drain_lane
    draw_via $source_x $source_lane m2 m3
    trim_vline m3 0.3 $source_x $bus($source) $source_lane
    draw_via $source_x $bus($source) m2 m3
    lappend bus_ends($source) $source_x
    draw_via $drain_x $drain_lane m2 m3
    set cascode_drain($drain) [list $drain_x $drain_lane]
    set cascode_gates($name) [dict get $geometry gates]
}

# reference cascode: gate and drain both tref, up from the tref bus
set gates $cascode_gates(m_trefcas)
trim_hline m2 0.3 [lindex $gates 0] 35.9 $gate_y
trim_vline m3 0.3 35.9 $bus(tref) $gate_y
draw_via 35.9 $bus(tref) m2 m3
draw_via 35.9 $gate_y m2 m3
lappend bus_ends(tref) 35.9

# bit cascode gates
trim_hline m2 0.3 $tgate_riser [lindex $cascode_gates(m_tcas0) end] $gate_y
trim_vline m3 0.3 $tgate_riser $bus(tgate) $gate_y
draw_via $tgate_riser $bus(tgate) m2 m3
draw_via $tgate_riser $gate_y m2 m3
lappend bus_ends(tgate) $tgate_riser

trim_tap_row 1.0 80.0 [expr {$cascode_y + 3.0}]

# BUSES

foreach net {tref tgate} {
    lappend bus_ends($net) [trim_channel $net]
    trim_to_channel $net $bus($net)
}
foreach net $bus_order {
    set ends [lsort -real $bus_ends($net)]
    trim_hline m2 0.4 [lindex $ends 0] [lindex $ends end] $bus($net)
}

# SWITCHES AND CODE INVERTERS

# Each bit has a slice with its two steering switches either side of the tw
# riser and the inverter's nfet below them. trim comes down on third metal at
# x - 2.3, and trimb rises at x + 2.3 to the inverter's pfet.
set slice_x {5 8.0 4 17.0 3 26.0 2 35.0 1 44.0 0 53.0}
set jog_y0 [expr {$cascode_y + 3.7}]
set inverter_y [expr {$cascode_y + 9.4}]
set switch_y [expr {$inverter_y + 3.2}]
set fa_bus [expr {$switch_y + 1.6}]
set fb_bus [expr {$switch_y - 1.6}]
set switch_vss [expr {$inverter_y - 1.2}]
set fa_x 57.5
set fb_x 59.6

foreach {bit x} $slice_x {
    # unit current up from its cascode, jogged to the slice
    lassign $cascode_drain(tw$bit) drain_x drain_lane
    set jog [expr {$jog_y0 + 0.8 * (5 - $bit)}]
    trim_vline m3 0.3 $drain_x $drain_lane $jog
    draw_via $drain_x $jog m2 m3
    trim_hline m2 0.3 $x $drain_x $jog
    draw_via $x $jog m2 m3
    trim_vline m3 0.3 $x $jog $switch_y
    draw_via $x $switch_y m2 m3

    # steering pair
    set geometry [place_device m_stra$bit sky130_fd_pr__nfet_01v8 0.42 0.15 1 [expr {$x - 1.5}] $switch_y]
    lassign [dict get $geometry strips] fa_strip tw_left
    set stra_bottom [dict get $geometry bottom]
    trim_contact_pad [expr {$x - 1.5}] [dict get $geometry top]
    set geometry [place_device m_strb$bit sky130_fd_pr__nfet_01v8 0.42 0.15 1 [expr {$x + 1.5}] $switch_y]
    lassign [dict get $geometry strips] tw_right fb_strip
    set strb_top [dict get $geometry top]
    trim_contact_pad [expr {$x + 1.5}] [dict get $geometry bottom]
    foreach strip [list $fa_strip $tw_left $tw_right $fb_strip] {
        trim_strip_via $strip $switch_y
    }
    trim_hline m2 0.26 $tw_left $tw_right $switch_y
    trim_vline m2 0.26 $fa_strip $switch_y $fa_bus
    trim_vline m2 0.26 $fb_strip $switch_y $fb_bus
    trim_hline m1 0.23 [expr {$x - 1.5}] [expr {$x - 2.3}] $stra_bottom
    draw_via [expr {$x - 2.3}] $stra_bottom m1 m3
    trim_hline m1 0.23 [expr {$x + 1.5}] [expr {$x + 2.3}] $strb_top
    draw_via [expr {$x + 2.3}] $strb_top m1 m3

    # inverter nfet
    set geometry [place_device m_tinvn$bit sky130_fd_pr__nfet_01v8 0.42 0.15 1 [expr {$x - 3.2}] $inverter_y]
    lassign [dict get $geometry strips] vss_strip trimb_strip
    set top [dict get $geometry top]
    trim_contact_pad [expr {$x - 3.2}] [dict get $geometry bottom]
    trim_strip_via $vss_strip $inverter_y
    trim_strip_via $trimb_strip $inverter_y
    trim_vline m2 0.26 $vss_strip $inverter_y $switch_vss
    trim_hline m2 0.26 $trimb_strip [expr {$x + 2.3}] $inverter_y
    draw_via [expr {$x + 2.3}] $inverter_y m2 m3
    trim_hline m1 0.23 [expr {$x - 3.2}] [expr {$x - 2.3}] $top
    draw_via [expr {$x - 2.3}] $top m1 m3
    set trim_bottom($bit) $top
}
trim_hline m2 0.3 -0.085 $ring_right $switch_vss
draw_via -0.085 $switch_vss m1 m2
draw_via $ring_right $switch_vss m1 m2
set first [expr {[dict get $slice_x 5] - 1.72}]
trim_hline m2 0.3 $first $fa_x $fa_bus
draw_via $fa_x $fa_bus m2 m3
trim_hline m2 0.3 [expr {[dict get $slice_x 5] + 1.72}] $fb_x $fb_bus
draw_via $fb_x $fb_bus m2 m3

set ring_top [expr {$switch_y + 2.5}]

# PMOS

set nring_left 3.0
set nring_right 90.0
set nring_bottom [expr {$ring_top + 1.7}]
set pmos_y [expr {$nring_bottom + 3.6}]
set source_rows [list \
    lower [expr {$pmos_y + 6.6}] {trep_b trep_a trep_a trep_b trep_g trep_b trep_a trep_a trep_b} \
    upper [expr {$pmos_y + 13.2}] {trep_a trep_b trep_b trep_a trep_g trep_a trep_b trep_b trep_a}]
set nring_top [expr {$pmos_y + 16.8}]

# Source rows: the two replica sources interleaved in pairs of fingers
# (A B B A, crossed between rows) round their bias diode, a dummy at each
# end. Every gate is trep_g.
foreach {row y drains} $source_rows {
    set geometry [place_device m_trepsrc_$row sky130_fd_pr__pfet_01v8_lvt 5 4 20 46.5 $y]
    set strips [dict get $geometry strips]
    set gates [dict get $geometry gates]
    set lanes [dict create vdd [expr {$y - 1.8}] trep_a [expr {$y - 0.6}] \
        trep_b [expr {$y + 0.6}] trep_g [expr {$y + 1.8}]]
    set nets [list vdd vdd]
    foreach drain $drains {
        lappend nets $drain vdd
    }
    lappend nets vdd
    foreach x $strips net $nets {
        draw_via $x [dict get $lanes $net] m1 m2
    }
    trim_hline m2 0.3 $nring_left $nring_right [dict get $lanes vdd]
    draw_via $nring_left [dict get $lanes vdd] m1 m2
    draw_via $nring_right [dict get $lanes vdd] m1 m2
    foreach net {trep_a trep_b trep_g} {
        trim_hline m2 0.3 [lindex $strips 2] [trim_channel $net] [dict get $lanes $net]
        trim_to_channel $net [dict get $lanes $net]
    }
    set top [dict get $geometry top]
    set bottom [dict get $geometry bottom]
    foreach x [lrange $gates 1 end-1] {
        draw_via $x $top m1 m2
    }
    trim_hline m2 0.3 [lindex $gates 1] [trim_channel trep_g] $top
    trim_to_channel trep_g $top
    foreach x [list [lindex $gates 0] [lindex $gates end]] {
        draw_via $x $bottom m1 m2
        trim_vline m2 0.26 $x $bottom [dict get $lanes vdd]
    }
}

# Fold devices, gates on one vbpc strap. Their lanes sit at different
# heights so that the left device's lanes pass under the right one.
set fold_devices {
    m_trepcasa {nf 4 x 66.0 source trep_a drain trep_k offset 1.2}
    m_trepcasb {nf 8 x 75.0 source trep_b drain tref offset 0.4}
}
set vbpc_x 69.7
foreach {name spec} $fold_devices {
    dict with spec {}
    set geometry [place_device $name sky130_fd_pr__pfet_01v8_lvt 5 0.5 $nf $x $pmos_y]
    set strips [dict get $geometry strips]
    for {set k 0} {$k <= $nf} {incr k} {
        set lane [expr {$k % 2 == 0 ? $pmos_y + $offset : $pmos_y - $offset}]
        draw_via [lindex $strips $k] $lane m1 m2
    }
    foreach net [list $drain $source] sign {1 -1} {
        set lane [expr {$pmos_y + $sign * $offset}]
        trim_hline m2 0.3 [lindex $strips 0] [trim_channel $net] $lane
        trim_to_channel $net $lane
    }
    set top [dict get $geometry top]
    foreach x_gate [dict get $geometry gates] {
        draw_via $x_gate $top m1 m2
    }
    lappend fold_gates {*}[dict get $geometry gates]
}
trim_hline m2 0.3 [lindex $fold_gates 0] [lindex $fold_gates end] $top
draw_via $vbpc_x $top m2 m3
set pin_bottom(vbpc) [list $vbpc_x $top]

# inverter pfets
set pmos_vdd [expr {$pmos_y - 2.0}]
foreach {bit x} $slice_x {
    set geometry [place_device m_tinvp$bit sky130_fd_pr__pfet_01v8 0.84 0.15 1 $x $pmos_y]
    lassign [dict get $geometry strips] vdd_strip trimb_strip
    set top [dict get $geometry top]
    trim_contact_pad $x [dict get $geometry bottom]
    trim_strip_via $vdd_strip $pmos_y
    trim_strip_via $trimb_strip $pmos_y
    trim_vline m2 0.26 $vdd_strip $pmos_y $pmos_vdd
    trim_hline m2 0.26 $trimb_strip [expr {$x + 2.3}] $pmos_y
    draw_via [expr {$x + 2.3}] $pmos_y m2 m3
    trim_vline m3 0.3 [expr {$x + 2.3}] $inverter_y $pmos_y
    trim_hline m1 0.23 $x [expr {$x - 2.3}] $top
    draw_via [expr {$x - 2.3}] $top m1 m3
}
trim_hline m2 0.3 $nring_left [expr {[dict get $slice_x 0] + 0.5}] $pmos_vdd
draw_via $nring_left $pmos_vdd m1 m2

# CHANNEL

# Third-metal tracks beside the array join the replica, the mirror, the
# sources, the fold devices, the filter and the buses.
set part_top [expr {$nring_top + 2.8}]
set stub_bottom [expr {$part_top - 2.0}]
foreach net [dict keys $channel] {
    set points [lsort -real $channel_points($net)]
    set bottom [lindex $points 0]
    set top [expr {$net in {vbn vcm} ? $stub_bottom : [lindex $points end]}]
    trim_vline m3 0.3 [trim_channel $net] $bottom $top
}

# RINGS

draw_ring p 0 0 $ring_right $ring_top
draw_ring n $nring_left $nring_bottom $nring_right $nring_top

# PINS

# Vertical third-metal stubs ending at the top edge. Lines stop at the
# stub's foot, since a wire's end would pass the edge.
set pins {}
proc trim_pin {net x width} {
    global part_top stub_bottom pins
    paint_rect m3 [expr {$x - $width / 2.0}] $stub_bottom [expr {$x + $width / 2.0}] $part_top
    pin $net m3 $x [expr {$part_top - 1.0}]
    lappend pins $net $x $width
}

draw_via 1.0 $switch_vss m2 m3
trim_vline m3 0.5 1.0 $switch_vss $stub_bottom
trim_pin vss 1.0 2.0
foreach {bit x} $slice_x {
    trim_vline m3 0.3 [expr {$x - 2.3}] $trim_bottom($bit) $stub_bottom
}
foreach bit {5 4 3 2 1 0} {
    trim_pin trim$bit [expr {[dict get $slice_x $bit] - 2.3}] 0.5
}
trim_vline m3 0.3 $fa_x $fa_bus $stub_bottom
trim_pin fa $fa_x 0.5
trim_vline m3 0.3 $fb_x $fb_bus $stub_bottom
trim_pin fb $fb_x 0.5
trim_vline m3 0.3 $vbpc_x [lindex $pin_bottom(vbpc) 1] $stub_bottom
trim_pin vbpc $vbpc_x 0.5
set vdd_x 78.0
set vdd_lane [expr {[lindex $source_rows 4] - 1.8}]
draw_via $vdd_x $vdd_lane m2 m3
trim_vline m3 0.5 $vdd_x $vdd_lane $stub_bottom
trim_pin vdd $vdd_x 2.0
trim_pin vbn [trim_channel vbn] 0.5
trim_pin vcm [trim_channel vcm] 0.5

# PART

select top cell
set bounds [sky130::getbox]
select clear
set part_box(trim) [list [lindex $bounds 0] [lindex $bounds 1] [lindex $bounds 2] $part_top]
set part_pins(trim) $pins
