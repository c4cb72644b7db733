# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/tgate_fb.tcl
# LAYOUT_OUT names the output folder (default build/layout).

if {[info exists env(LAYOUT_OUT)]} {
    set tgate_out $env(LAYOUT_OUT)
} else {
    set tgate_out build/layout
}
file mkdir $tgate_out
set tgate_out [file normalize $tgate_out]
units internal
snap internal
drc off
source layout/lib.tcl
load tgate_fb

# DEVICES

# Strips drop onto the m2 track of their net. Gates rise on m1 to a track
# above the device, or below it for the bottom contacts. The kit puts the
# contacts of short multi-finger gates alternately below and above, starting
# below, and both contacts on longer gates.
proc tgate_device {name type w l y strips gate_net tracks span} {
    global gate_contact_gap
    regexp {__(.)fet} $type -> polarity
    set contact [expr {$w / 2.0 + [dict get $gate_contact_gap ${polarity}fet]}]
    set nf [expr {[llength $strips] - 1}]
    set geometry [place_device $name $type $w $l $nf 0 $y]
    lassign $span left right

    # drains and sources
    foreach strip_x [dict get $geometry strips] net $strips {
        draw_via $strip_x [expr {$y + [dict get $tracks $net]}] m1 m2
    }
    foreach {net offset} $tracks {
        cell_track $net [expr {$y + $offset}] $left $right
    }

    # gates
    set sides {}
    set finger 0
    foreach gate_x [dict get $geometry gates] {
        if {$l < 0.26 && $nf > 1} {
            set sign [expr {$finger % 2 ? 1 : -1}]
        } else {
            set sign 1
        }
        set gate_y [expr {$y + $sign * ($contact + 0.6)}]
        draw_wire m1 0.26 [list $gate_x [expr {$y + $sign * $contact}] $gate_x $gate_y] "" m2
        dict set sides $sign $gate_y

        # The unused bottom contact is under the m1 minimum area, so it is padded.
        if {!($l < 0.26 && $nf > 1)} {
            set spare_y [expr {$y - $contact}]
            paint_rect m1 [expr {$gate_x - 0.145}] $spare_y [expr {$gate_x + 0.145}] [expr {$spare_y - 0.35}]
        }
        incr finger
    }
    foreach gate_y [dict values $sides] {
        cell_track $gate_net $gate_y $left $right
    }
    return $geometry
}

# CELL

set ports {a b en enb vdd vss}
set span {-3.6 3.6}
set ring_half 4.1

# NMOS

set nmos_y 0.0
set nmos_ring [list -$ring_half -4.6 $ring_half 4.6]
tgate_device M1 sky130_fd_pr__nfet_01v8_lvt 6 0.15 $nmos_y {a b a} en {a 1.0 b -1.0} $span
draw_ring p {*}$nmos_ring

# PMOS

set pmos_y 10.8
set pmos_ring [list -$ring_half 7.2 $ring_half 15.0]
tgate_device M2 sky130_fd_pr__pfet_01v8_lvt 5 0.35 $pmos_y {a b a b a} enb {a 1.0 b -1.0} $span
draw_ring n {*}$pmos_ring

# COLUMNS AND PORTS

# vss rises from the left side of the p+ ring, vdd from the right side of the
# n+ ring.
set top_edge [expr {[lindex $pmos_ring 3] + 2.0}]
set left_side [expr {-$ring_half - 0.085}]
set right_side [expr {$ring_half + 0.085}]
cell_drop vss $left_side $nmos_y
cell_drop vdd $right_side $pmos_y
cell_columns [list vss $left_side 1.0 en -2.8 0.5 a -1.0 0.5 b 1.0 0.5 enb 2.8 0.5 \
    vdd $right_side 1.0] $top_edge $ports

# WRITE

select top cell
puts "tgate_fb box (um): [sky130::getbox]"
select clear
cd $tgate_out
cellname delete (UNNAMED)
writeall force
gds write tgate_fb.gds
quit -noprompt
