# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/bias.tcl
# LAYOUT_OUT names the output folder (default build/layout).

if {[info exists env(LAYOUT_OUT)]} {
    set bias_out $env(LAYOUT_OUT)
} else {
    set bias_out build/layout
}
file mkdir $bias_out
set bias_out [file normalize $bias_out]
units internal
snap internal
drc off
source layout/lib.tcl
load bias

# ROWS

# A row is one kit device of several fingers sharing diffusion. Strips drop
# onto the m2 track of their net and gates rise on m1 to a track above the
# row. A gate whose net has no track is an end dummy, tied on m1 below the row
# to its outer strip, so LVS drops it.
proc bias_row {name type w l x y strips gates tracks gate_net ring} {
    global gate_contact_gap
    regexp {__(.)fet} $type -> polarity
    set contact [expr {$w / 2.0 + [dict get $gate_contact_gap ${polarity}fet]}]
    set geometry [place_device $name $type $w $l [llength $gates] $x $y]
    set strip_xs [dict get $geometry strips]
    set left [expr {[lindex $strip_xs 0] - 0.2}]
    set right [expr {[lindex $strip_xs end] + 0.2}]

    # drains and sources
    foreach strip_x $strip_xs net $strips {
        draw_via $strip_x [expr {$y + [dict get $tracks $net]}] m1 m2
    }
    foreach {net offset} $tracks {
        if {$net in {vdd vss}} {
            foreach side $ring {
                draw_via $side [expr {$y + $offset}] m1 m2
            }
            cell_track $net [expr {$y + $offset}] [lindex $ring 0] [lindex $ring 1]
        } else {
            cell_track $net [expr {$y + $offset}] $left $right
        }
    }

    # gates
    set gate_y [expr {$y + $contact + 0.6}]
    set finger 0
    foreach gate_x [dict get $geometry gates] net $gates {
        if {$net ne $gate_net} {
            set outer [lindex $strip_xs [expr {$finger == 0 ? 0 : "end"}]]
            draw_wire m1 0.23 [list $gate_x [expr {$y - $contact}] $outer [expr {$y - $contact}] \
                $outer [expr {$y - $w / 2.0 + 0.2}]]
        } else {
            draw_wire m1 0.3 [list $gate_x [expr {$y + $contact}] $gate_x $gate_y] "" m2
        }
        incr finger
    }
    cell_track $gate_net $gate_y $left $right
    return $geometry
}

# A single diode-connected device, gate tied on m1 above it to the drain
# strip. The drain goes up to its column and the source runs on m2 to the
# ring side.
proc bias_diode {name type w l x y net drain_side ring_side} {
    global gate_contact_gap
    regexp {__(.)fet} $type -> polarity
    set contact [expr {$w / 2.0 + [dict get $gate_contact_gap ${polarity}fet]}]
    set geometry [place_device $name $type $w $l 1 $x $y]
    lassign [dict get $geometry strips] left_x right_x
    set gate_x [lindex [dict get $geometry gates] 0]
    if {$drain_side eq "right"} {
        lassign [list $right_x $left_x] drain_x source_x
    } else {
        lassign [list $left_x $right_x] drain_x source_x
    }
    draw_wire m1 0.23 [list $gate_x [expr {$y + $contact}] $drain_x [expr {$y + $contact}] \
        $drain_x [expr {$y + $w / 2.0 - 0.1}]]
    cell_drop $net $drain_x $y
    draw_via $source_x $y m1 m2
    draw_via $ring_side $y m1 m2
    draw_wire m2 0.4 [list $source_x $y $ring_side $y]
    return $geometry
}

# finger pitch of the kit's devices at length l
proc bias_pitch {l} {
    expr {2 * ($l / 2.0 + [dict get $sky130::ruleset gate_to_diffcont])}
}

# CELL

set ports {vdd vss iref vbn vbnc vbp vbpc}
set nmos sky130_fd_pr__nfet_01v8
set pmos sky130_fd_pr__pfet_01v8
set pmos_lvt sky130_fd_pr__pfet_01v8_lvt

# column positions, each over the rows of its net
set column_x {iref -4.0 vbn -2.0 vbnc 0.0 vbp 2.0 vbpc 4.0}

# NMOS MIRROR

# M_nb in the middle with its two copies either side. Each device is split
# into two fingers of half width around a shared drain, which LVS merges
# back, so the row reads dummy np np nb nb npc npc dummy.
set nmos_y 0.0
set nmos_pitch [bias_pitch 2]
set nmos_ring [list [expr {-4 * $nmos_pitch - 1.2}] -6.4 [expr {4 * $nmos_pitch + 1.2}] 4.0]
set nmos_sides [list [expr {[lindex $nmos_ring 0] - 0.085}] [expr {[lindex $nmos_ring 2] + 0.085}]]
bias_row nmos_row $nmos 4.5 2 0 $nmos_y \
    {vss vss vbp vss vbn vss vbpc vss vss} {vss vbn vbn vbn vbn vbn vbn vss} \
    {vss 1.2 vbp 0.4 vbn -0.4 vbpc -1.2} vbn $nmos_sides

# M_nnc below the row, drain under the vbnc column
set nnc_y -4.6
bias_diode M_nnc $nmos 0.6 2 [expr {[dict get $column_x vbnc] - $nmos_pitch / 2.0}] $nnc_y \
    vbnc right [lindex $nmos_sides 0]
draw_ring p {*}$nmos_ring

# PMOS MIRROR

# M_ref in the middle, M_pn and M_pnc either side, as in the NMOS row
set pmos_y 9.0
set pmos_pitch [bias_pitch 1]
set pmos_ring [list [expr {-4 * $pmos_pitch - 1.2}] 5.9 [expr {4 * $pmos_pitch + 2.2}] 16.6]
set pmos_sides [list [expr {[lindex $pmos_ring 0] - 0.085}] [expr {[lindex $pmos_ring 2] + 0.085}]]
bias_row pmos_row $pmos 3.7 1 0 $pmos_y \
    {vdd vdd vbn vdd iref vdd vbnc vdd vdd} {vdd iref iref iref iref iref iref vdd} \
    {vdd 1.2 vbn 0.4 iref -0.4 vbnc -1.2} iref $pmos_sides

# M_pb and M_pbc above the row, drains under their columns
# The ring is wider on the right to clear M_pbc.
set diode_y 14.2
bias_diode M_pb $pmos 2.47 1 [expr {[dict get $column_x vbp] - $pmos_pitch / 2.0}] $diode_y \
    vbp right [lindex $pmos_sides 0]
bias_diode M_pbc $pmos_lvt 1.8 2 [expr {[dict get $column_x vbpc] + [bias_pitch 2] / 2.0}] $diode_y \
    vbpc left [lindex $pmos_sides 1]
draw_ring n {*}$pmos_ring

# COLUMNS AND PORTS

# vss rises from the left side of the NMOS ring, vdd from the right side of
# the PMOS ring.
set top_edge [expr {[lindex $pmos_ring 3] + 2.0}]
cell_drop vss [lindex $nmos_sides 0] [expr {$nmos_y + 1.2}]
cell_drop vdd [lindex $pmos_sides 1] [expr {$pmos_y + 1.2}]
set columns [list vss [lindex $nmos_sides 0] 1.0]
foreach {net x} $column_x {
    lappend columns $net $x 0.5
}
lappend columns vdd [lindex $pmos_sides 1] 1.0
cell_columns $columns $top_edge $ports

# WRITE

select top cell
puts "bias box (um): [sky130::getbox]"
select clear
cd $bias_out
cellname delete (UNNAMED)
writeall force
gds write bias.gds
quit -noprompt
