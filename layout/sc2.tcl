set unit_side 8.12
set length 0.13
set width_switch_n 2
set width_switch_p 4
set width_reset 1
set width_reset_p 2

set column_pitch 10.8
set row_pitch 10.8
set track_pitch 0.8
set track_width 0.4
set device_pitch 3.4

# Each channel serves the unit row below it and the unit row above it.
# Summing-node tracks sit apart with vss shields and empty slots, and every
# order is mirrored about its middle so that both sides see the same
# coupling, as in sc1. v1p and v1n each run between two vss shields: side
# by side they shared 11 fF, and v1n carried 9 fF more than v1p.
set array_nets {vss - rp sp - vss - sn rn - vss lrp lp out2n vss out2p ln lrn vss}
set switch_nets {vss v1p vss v1n vss vrefp vrefn vcm vdd p1 p1d p1db p2 p2d p2db dp dpb dn dnb rst rstb lrp lp out2n out2p ln lrn vss rp - sp - vss - sn - rn vss vcmota}
set spine_nets {vss - rp sp - vss - sn rn - vss lrp lp out2n out2p ln lrn vss}
set ports {v1p v1n vrefp vrefn vcm vcmota sp sn out2p out2n p1 p1d p1db p2 p2d p2db dp dpb dn dnb rst vdd vss}

# top and bottom plate nets of each unit kind
array set plates {
    SP {rp lp}
    RP {rp lrp}
    IP {sp out2n}
    SN {rn ln}
    RN {rn lrn}
    IN {sn out2p}
    D  {vss vss}
}

# lower half of the active array, sides alternating; the upper half is its
# mirror through the centre with the sides exchanged
set half {
    {D  IN IP IN IP IN IP IN IP}
    {IN IP SN RP SP RN SN IP IN}
}

# name type w gate drain source; the two sides alternate. The output
# shorts have out2n left and out2p right, each pair between two quiet
# nodes, and the reset inverter stands at the row ends: its rstb riser
# beside out2n alone put 2 fF more on out2n than on out2p.
set devices [list \
    [list MRSTN n $width_reset rst rstb vss] \
    [list MSAPN n $width_switch_n p1d lp v1p] \
    [list MSANN n $width_switch_n p1d ln v1n] \
    [list MSBPN n $width_switch_n p2d lp vcm] \
    [list MSBNN n $width_switch_n p2d ln vcm] \
    [list MRCPN n $width_switch_n p1d lrp vcm] \
    [list MRCNN n $width_switch_n p1d lrn vcm] \
    [list MRPPN n $width_switch_n dp lrp vrefp] \
    [list MRPNN n $width_switch_n dp lrn vrefn] \
    [list MRNPN n $width_switch_n dn lrp vrefn] \
    [list MRNNN n $width_switch_n dn lrn vrefp] \
    [list MSAP n $width_switch_n p1 rp vcmota] \
    [list MSAN n $width_switch_n p1 rn vcmota] \
    [list MSBP n $width_switch_n p2 rp sp] \
    [list MSBN n $width_switch_n p2 rn sn] \
    [list MZP n $width_reset rst sp vcmota] \
    [list MZOPN n $width_reset rst out2n out2p] \
    [list MZONN n $width_reset rst out2n out2p] \
    [list MZN n $width_reset rst vcmota sn] \
    [list MSAPP p $width_switch_p p1db lp v1p] \
    [list MSANP p $width_switch_p p1db ln v1n] \
    [list MSBPP p $width_switch_p p2db lp vcm] \
    [list MSBNP p $width_switch_p p2db ln vcm] \
    [list MRCPP p $width_switch_p p1db lrp vcm] \
    [list MRCNP p $width_switch_p p1db lrn vcm] \
    [list MRPPP p $width_switch_p dpb lrp vrefp] \
    [list MRPNP p $width_switch_p dpb lrn vrefn] \
    [list MRNPP p $width_switch_p dnb lrp vrefn] \
    [list MRNNP p $width_switch_p dnb lrn vrefp] \
    [list MZOPP p $width_reset_p rstb out2n out2p] \
    [list MZONP p $width_reset_p rstb out2n out2p] \
    [list MRSTP p $width_reset_p rst vdd rstb] \
]

source [file join [file dirname [info script]] draw.tcl]

drc off
snap internal
load sc2
box 0 0 0 0

# switch row and its channel
set ring_margin 0.74
lassign [switch_row $devices $length $device_pitch $ring_margin] device_x row_end
set channel_bottom 10.0
set spine_left [expr {-2.0 - [llength $spine_nets] * $track_pitch}]
switch_risers $devices $device_x $ring_margin

# switch channel tracks, each to its last riser and both sides' alike;
# shields run the full row
foreach {positive negative} {v1p v1n vrefp vrefn rp rn sp sn lp ln lrp lrn out2n out2p} {
    set end [expr {max($switch_reach($positive), $switch_reach($negative))}]
    set switch_reach($positive) $end
    set switch_reach($negative) $end
}
for {set index 0} {$index < [llength $switch_nets]} {incr index} {
    set net [lindex $switch_nets $index]
    set y [expr {$channel_bottom + $index * $track_pitch}]
    if {$net eq "vss"} {
        set end [expr {$row_end + 0.5}]
    } elseif {$net eq "-"} {
        continue
    } else {
        set end [expr {$switch_reach($net) + 0.5}]
    }
    rect m4 [expr {$spine_left - 0.5}] $y $end [expr {$y + $track_width}]
}

# capacitor array: 9 x 4 active units in a ring of dummies
set pattern $half
set swap {P N N P}
for {set r [expr {[llength $half] - 1}]} {$r >= 0} {incr r -1} {
    set row {}
    foreach kind [lreverse [lindex $half $r]] {
        lappend row [string map $swap $kind]
    }
    lappend pattern $row
}
set columns [expr {[llength [lindex $half 0]] + 2}]
set rows [expr {[llength $pattern] + 2}]
set unit [magic::gencell_makecell sg13g2::cap_cmim w $unit_side l $unit_side]
set plate_half [expr {$unit_side / 2.0 + 0.6}]
set channel_height [expr {[llength $array_nets] * $track_pitch}]
set array_bottom [expr {$channel_bottom + [llength $switch_nets] * $track_pitch + 3.0}]
set channel_pitch [expr {$channel_height + 3.0 + 2.0 * $plate_half + $row_pitch}]

# strap slots across a unit: top plate on TopMetal1, bottom plate on Metal5;
# units below a channel use the second pair so that no strap meets another
set top_slot(upper) {-3.6 -1.96}
set bottom_slot(upper) {1.8 2.4}
set top_slot(lower) {-0.3 1.34}
set bottom_slot(lower) {2.9 3.5}

for {set channel 0} {$channel < $rows / 2} {incr channel} {
    set base [expr {$array_bottom + 2.0 * $plate_half + 1.5 + $channel * $channel_pitch}]
    set lower_row [expr {2 * $channel}]
    set upper_row [expr {$lower_row + 1}]

    # unit kinds of the two rows
    foreach r [list $lower_row $upper_row] {
        set kinds($r) {}
        for {set c 0} {$c < $columns} {incr c} {
            set kind D
            if {$r > 0 && $r < $rows - 1 && $c > 0 && $c < $columns - 1} {
                set kind [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]
            }
            lappend kinds($r) $kind
        }
    }

    # Each signal track ends just past the last unit that uses it, and the
    # two sides' tracks of a net end together: one column more on out2n
    # than on out2p left sc2's outputs 7 fF apart.
    array unset reach
    set reach(vss) [expr {$columns * $column_pitch}]
    foreach r [list $lower_row $upper_row] {
        for {set c 0} {$c < $columns} {incr c} {
            foreach net $plates([lindex $kinds($r) $c]) {
                set end [expr {($c + 1) * $column_pitch}]
                if {![info exists reach($net)] || $end > $reach($net)} {
                    set reach($net) $end
                }
            }
        }
    }
    foreach {positive negative} {rp rn sp sn lp ln lrp lrn out2n out2p} {
        if {[info exists reach($positive)] && [info exists reach($negative)]} {
            set end [expr {max($reach($positive), $reach($negative))}]
            set reach($positive) $end
            set reach($negative) $end
        }
    }

    # upper units take the highest track of a net, lower units the lowest
    array unset upper_y
    array unset lower_y
    for {set index [expr {[llength $array_nets] - 1}]} {$index >= 0} {incr index -1} {
        set net [lindex $array_nets $index]
        set y [expr {$base + $channel_height - ($index + 1) * $track_pitch}]
        set upper_y($net) $y
        if {![info exists lower_y($net)]} {
            set lower_y($net) $y
        }
        if {$net ne "-" && [info exists reach($net)]} {
            lappend array_tracks($net) $y
            rect m4 [expr {$spine_left - 0.5}] $y $reach($net) [expr {$y + $track_width}]
        }
    }

    foreach r [list $lower_row $upper_row] side {lower upper} {
        if {$side eq "upper"} {
            set cy [expr {$base + $channel_height + 1.5 + $plate_half}]
        } else {
            set cy [expr {$base - 1.5 - $plate_half}]
        }
        for {set c 0} {$c < $columns} {incr c} {
            set kind [lindex $kinds($r) $c]
            lassign $plates($kind) top bottom
            set cx [expr {($c + 0.5) * $column_pitch}]
            place $unit C${kind}_${r}_$c $cx $cy

            # top plate strap on TopMetal1, dropped by TopVia1 and Via4
            if {$side eq "upper"} {
                set y $upper_y($top)
            } else {
                set y $lower_y($top)
            }
            lassign $top_slot($side) left right
            set x1 [expr {$cx + $left}]
            set x2 [expr {$cx + $right}]
            set ym [expr {$y + $track_width / 2.0}]
            if {$side eq "upper"} {
                rect m6 $x1 [expr {$ym - 0.82}] $x2 [expr {$cy - 2.6}]
            } else {
                rect m6 $x1 [expr {$cy + 2.6}] $x2 [expr {$ym + 0.82}]
            }
            rect via5 [expr {$x1 + 0.42}] [expr {$ym - 0.4}] [expr {$x2 - 0.42}] [expr {$ym + 0.4}]
            rect via4 [expr {$x1 + 0.62}] $y [expr {$x1 + 1.02}] [expr {$y + $track_width}]

            # bottom plate strap on Metal5
            if {$side eq "upper"} {
                set y $upper_y($bottom)
            } else {
                set y $lower_y($bottom)
            }
            lassign $bottom_slot($side) left right
            if {$side eq "upper"} {
                rect m5 [expr {$cx + $left}] $y [expr {$cx + $right}] [expr {$cy - 3.6}]
            } else {
                rect m5 [expr {$cx + $left}] [expr {$cy + 3.6}] [expr {$cx + $right}] [expr {$y + $track_width}]
            }
            rect via4 [expr {$cx + $left + 0.1}] $y [expr {$cx + $right - 0.1}] [expr {$y + $track_width}]
        }
    }
}

# spines on Metal3 from the switch channel through every array channel
spines $spine_nets array_tracks $track_width

# port labels on the switch channel tracks
set index 1
foreach net $ports {
    set y [switch_track_y $net]
    port_label $net metal4 [expr {$spine_left - 0.5}] $y [expr {$spine_left + 0.5}] [expr {$y + $track_width}] $index
    incr index
}

select top cell
puts "sc2 size [box size]"
set area [expr {[lindex [box size] 0] * [lindex [box size] 1]}]
puts "sc2 area [format %.0f $area] um2"
gds write sc2.gds
quit -noprompt
