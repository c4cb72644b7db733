# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/ota_core.tcl
# LAYOUT_OUT names the output folder (default build/layout).

if {[info exists env(LAYOUT_OUT)]} {
    set core_out $env(LAYOUT_OUT)
} else {
    set core_out build/layout
}
file mkdir $core_out
set core_out [file normalize $core_out]
set core_root [file normalize [pwd]]
units internal
snap internal
drc off
source $core_root/layout/lib.tcl

# PARTS
# Each part is drawn into its own cell. Its external nets leave as met3 stubs on
# its top edge, listed in part_pins. The globals that a part leaves are dropped
# before the next part is drawn, so no part reads another's. The signal path
# hangs its Ahuja array under the common-mode part (part_under), so it is drawn
# after that part and reads its box. cm_lift is how far the common-mode part's
# top stands above the signal path's.

array set part_box {}
array set part_pins {}
array set part_under {}
set part_gap 2.0
set cm_lift 0.0
set parts {trim sig cm}

proc draw_part {part} {
    global core_root
    set before [info globals]
    if {[cellname list exists ota_$part] ne "0"} {
        cellname delete ota_$part
    }
    load ota_$part
    uplevel #0 [list source $core_root/layout/$part.tcl]
    foreach name [info globals] {
        if {$name ni $before} {
            uplevel #0 [list unset $name]
        }
    }
}

foreach part {trim cm sig} {
    draw_part $part
}
load ota_core

# The channel runs over the top rows of the trim and common-mode parts, which
# carry no met4 there, so their tops reach the top edge. The signal path has
# capacitor plates on met4 up to its top, so its top stays under the channel.
set channel_over {trim cm}
set x 0.0
foreach part $parts {
    lassign $part_box($part) left bottom right top
    set dx($part) [expr {$x - $left}]
    set x [expr {$x + $right - $left + $part_gap}]
}
set core_right [expr {$x - $part_gap}]

# CHANNEL
# One met4 track per net along the top, packed left to right so that nets
# whose spans do not overlap share a height. Stubs reach their own track only,
# so crossing a track of another net makes no contact.
# The tracks form three bands, the summing nodes next to the supplies, then the
# other analog nets, then the clocks and the trim code, with a vss shield
# between bands. A clock track beside inp once put 5 fF on one summing node
# only, which moved the stage's offset by about 7 mV.

set ports {vdd vss inp inn outp outn vcm vbn vbnc vbp vbpc cm1 cm1b cm2 cm2b rst rstb
    trim0 trim1 trim2 trim3 trim4 trim5}
set supplies {vdd vss}
set summing {inp inn}
set twin_order {outp x1p fa fb x1n outn}
set digital {cm1 cm1b cm2 cm2b rst rstb trim0 trim1 trim2 trim3 trim4 trim5}
set track_width 0.5
set track_space 0.5
set supply_width 3.0
set shield_width 1.0

set stubs [dict create]
foreach part $parts {
    foreach {net px width} $part_pins($part) {
        dict lappend stubs $net [list [expr {$px + $dx($part)}] $part $width]
    }
}

# A net with one stub needs no track. Its stub rises through the channel to
# the top edge, which the tracks cross without contact.
set lone {}
set all_stubs $stubs
dict for {net list} $stubs {
    if {[llength $list] == 1 && $net ni $supplies} {
        lappend lone $net
        dict unset stubs $net
    }
}

# span of each net, ports carried to the nearer edge
set spans {}
dict for {net list} $stubs {
    set low 1e9
    set high -1e9
    foreach stub $list {
        lassign $stub sx part width
        set low [expr {min($low, $sx - $width / 2.0)}]
        set high [expr {max($high, $sx + $width / 2.0)}]
    }
    lappend spans [list $net $low $high]
}

# Twin nets of the two halves share one span, so their tracks are equal in
# length, lie side by side and cross the same stubs. Twin ports go to one edge.
set twins {inp inn x1p x1n outp outn fa fb}
foreach {a b} $twins {
    set ia [lsearch -index 0 $spans $a]
    set ib [lsearch -index 0 $spans $b]
    if {$ia < 0 || $ib < 0} {
        continue
    }
    set low [expr {min([lindex $spans $ia 1], [lindex $spans $ib 1])}]
    set high [expr {max([lindex $spans $ia 2], [lindex $spans $ib 2])}]
    lset spans $ia [list $a $low $high]
    lset spans $ib [list $b $low $high]
}
set carried {}
foreach span $spans {
    lassign $span net low high
    if {$net in $ports && $net ni $supplies} {
        if {$low < $core_right - $high} {
            set low 0.0
        } else {
            set high $core_right
        }
    }
    lappend carried [list $net $low $high]
}
set spans [lsort -real -index 1 $carried]

# supplies, then the bands with a vss shield between two bands, from the
# channel floor up
set y 1.5
set track_y [dict create]
set shields {}
foreach net $supplies {
    dict lappend track_y $net [expr {$y + $supply_width / 2.0}]
    set y [expr {$y + $supply_width + $track_space}]
}
# The twins take one track each in mirror order (outp x1p fa fb x1n outn), so
# each net's neighbours are the twins of its twin's neighbours.
set drawn 0
foreach band [list summing twins analog digital] {
    set base $y
    if {$drawn} {
        set y [expr {$y + $shield_width + $track_space}]
    }
    set ends {}
    set members {}
    foreach span $spans {
        lassign $span net low high
        if {$net in $supplies} {
            continue
        }
        set kind [expr {$net in $summing ? "summing" : ($net in $digital ? "digital" : "analog")}]
        if {$net in $twin_order} {
            set kind twins
        }
        if {$kind ne $band} {
            continue
        }
        if {$band eq "twins"} {
            set track [lsearch $twin_order $net]
            while {[llength $ends] <= $track} {
                lappend ends 0
            }
            dict set track_y $net [expr {$y + $track * ($track_width + $track_space) + $track_width / 2.0}]
            continue
        }
        set track -1
        for {set i 0} {$i < [llength $ends]} {incr i} {
            if {[lindex $ends $i] + $track_space + 0.5 < $low} {
                set track $i
                break
            }
        }
        if {$track < 0} {
            set track [llength $ends]
            lappend ends 0
        }
        lset ends $track $high
        dict set track_y $net [expr {$y + $track * ($track_width + $track_space) + $track_width / 2.0}]
    }
    if {$ends eq ""} {
        set y $base
        continue
    }
    if {$drawn} {
        dict lappend track_y vss [expr {$base + $shield_width / 2.0}]
        lappend shields [expr {$base + $shield_width / 2.0}]
    }
    set drawn 1
    set y [expr {$y + [llength $ends] * ($track_width + $track_space)}]
}
set channel_height [expr {$y - $track_space}]

# The signal path is drawn again once the channel, and with it the lift of the
# common-mode part, is known. Its pins do not move, so the channel holds.
if {$cm_lift != $channel_height} {
    set cm_lift $channel_height
    draw_part sig
    load ota_core
}

# PLACEMENT
# The lowest part bottom is at y = 0.

set floor 0.0
foreach part $parts {
    lassign $part_box($part) left bottom right top
    if {[info exists part_under($part)]} {
        set bottom [expr {min($bottom, [lindex $part_under($part) 1])}]
    }
    set depth($part) [expr {$top - $bottom}]
    set lift [expr {$part in $channel_over ? $channel_height : 0.0}]
    set floor [expr {max($floor, $depth($part) - $lift)}]
}
set floor [ongrid $floor]
set core_top [expr {$floor + $channel_height}]
foreach part $parts {
    lassign $part_box($part) left bottom right top
    set part_top($part) [expr {$part in $channel_over ? $core_top : $floor}]
    set base [expr {$part_top($part) - ($top - $bottom)}]
    set offset($part) [list $dx($part) [expr {$base - $bottom}]]
    box values [ongrid [expr {$left + $dx($part)}]]um ${base}um [ongrid [expr {$left + $dx($part)}]]um ${base}um
    getcell ota_$part child [ongrid $left]um [ongrid $bottom]um
    identify x_$part
}
dict for {net ys} $track_y {
    dict set track_y $net [lmap ty $ys {expr {$ty + $floor}}]
}
set shields [lmap ty $shields {expr {$ty + $floor}}]

# Whatever a part hangs under its neighbour must stay inside that part's
# width and one gap below it.
foreach part [lrange $parts 0 end-1] next [lrange $parts 1 end] {
    if {![info exists part_under($part)]} {
        continue
    }
    lassign $part_under($part) left bottom right top
    lassign $offset($part) part_dx part_dy
    lassign $part_box($next) next_left next_bottom next_right next_top
    lassign $offset($next) next_dx next_dy
    if {$left + $part_dx < $next_left + $next_dx - 0.01 || $right + $part_dx > $next_right + $next_dx + 0.01
            || $top + $part_dy > $next_bottom + $next_dy - $part_gap + 0.01} {
        error "the array under $next does not fit"
    }
}

foreach span $spans {
    lassign $span net low high
    set width $track_width
    if {$net in $supplies} {
        set low 0.0
        set high $core_right
        set width $supply_width
    }
    set ys [dict get $track_y $net]
    foreach ty $ys {
        set track [expr {$ty in $shields ? $shield_width : $width}]
        paint_rect m4 $low [expr {$ty - $track / 2.0}] $high [expr {$ty + $track / 2.0}]
    }
    set sorted [lsort -real $ys]
    set low_y [lindex $sorted 0]
    set top_y [lindex $sorted end]
    set low_width [expr {$low_y in $shields ? $shield_width : $width}]
    set top_width [expr {$top_y in $shields ? $shield_width : $width}]
    foreach stub [dict get $stubs $net] {
        lassign $stub sx part stub_width
        set sy $part_top($part)
        paint_rect m3 [expr {$sx - $stub_width / 2.0}] [expr {min($sy - 0.5, $low_y - $low_width / 2.0)}] \
            [expr {$sx + $stub_width / 2.0}] [expr {max($sy, $top_y + $top_width / 2.0)}]
        foreach ty $ys {
            set track [expr {$ty in $shields ? $shield_width : $width}]
            centre_box $sx $ty [expr {max(0.32, $stub_width - 0.1)}] [expr {max(0.32, $track - 0.1)}]
            sky130::via3_draw
        }
    }
}

foreach net $lone {
    lassign [lindex [dict get $all_stubs $net] 0] sx part stub_width
    set sy $part_top($part)
    paint_rect m3 [expr {$sx - $stub_width / 2.0}] [expr {$sy - 0.5}] \
        [expr {$sx + $stub_width / 2.0}] $core_top
}

# PORTS
# Labels on each port's track at the edge it was carried to, in the schematic's
# order, or on its stub at the top edge. Nets that stay inside are labelled
# too, so benches can probe them.

foreach span $spans {
    lassign $span net low high
    set ty [lindex [dict get $track_y $net] 0]
    set index [lsearch $ports $net]
    if {$index < 0} {
        pin $net m4 [expr {($low + $high) / 2.0}] $ty
    } elseif {$low <= 0.0} {
        pin $net m4 0.1 $ty [expr {$index + 1}]
    } else {
        pin $net m4 [expr {$core_right - 0.1}] $ty [expr {$index + 1}]
    }
}
foreach net $lone {
    lassign [lindex [dict get $all_stubs $net] 0] sx part stub_width
    set index [lsearch $ports $net]
    if {$index < 0} {
        pin $net m3 $sx [expr {$core_top - 0.1}]
    } else {
        pin $net m3 $sx [expr {$core_top - 0.1}] [expr {$index + 1}]
    }
}
foreach net $ports {
    if {![dict exists $track_y $net] && $net ni $lone} {
        error "port $net has no stub on any part"
    }
}

# WRITE

select top cell
puts "ota_core box (um): [sky130::getbox]"
select clear
cd $core_out
cellname delete (UNNAMED)
writeall force
gds write ota_core.gds
quit -noprompt
