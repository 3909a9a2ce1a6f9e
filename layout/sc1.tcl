set unit_side 12.86
set length 0.13
set width_input_n 4
set width_input_p 8
set width_plate 5
set width_reset 1
set width_reset_p 2
set width_inverter_n 1
set width_inverter_p 2

set column_pitch 15.5
set row_pitch 30.8
set track_pitch 0.8
set track_width 0.4
set device_pitch 3.4

# Track orders keep the summing nodes off the moving left plates and off
# each other: adjacent tracks couple about 0.13 fF/um, which came to 0.19 pF
# from lp to sn over the array with no vss track between them. An empty slot
# (-) beside sp and sn keeps their shields at three times the spacing, and
# every order is mirrored about its middle, because 75 fF more on rn than on
# rp alone raised the settling error six times.
set array_nets {vss - rp sp - vss - sn rn - vss lp outn vss outp ln vss}
set switch_nets {vinp vinn vrefp vrefn vcm vdd p1 p2 sin sinb scm scmb dp dpb dn dnb rst rstb lp ln outp outn vss rp - sp - vss - sn - rn vss vcmota}
set spine_nets {vss - rp sp - vss - sn rn - vss lp outn outp ln vss}
set ports {vinp vinn vrefp vrefn vcm vcmota sp sn outp outn p1 p2 sin sinb scm scmb dp dpb dn dnb rst vdd vss}

# top and bottom plate nets of each unit kind
array set plates {
    SP {rp lp}
    IP {sp outn}
    SN {rn ln}
    IN {sn outp}
    D  {vss vss}
}

# lower half of the active array, mirrored through the centre for the upper half
set half {
    {IP IN IP IN IP IN}
    {IN SP IN IP SN IP}
    {IP SN IP IN SP IN}
    {IN IP SP SN IN IP}
}

# name type w gate drain source; the two sides alternate so that every
# pair of tracks in the switch channel has nearly the same length
set devices [list \
    [list MINPN n $width_input_n sin lp vinp] \
    [list MINNN n $width_input_n sin ln vinn] \
    [list MTMPN n $width_input_n scm lp vcm] \
    [list MTMNN n $width_input_n scm ln vcm] \
    [list MRPPN n $width_input_n dp lp vrefp] \
    [list MRPNN n $width_input_n dp ln vrefn] \
    [list MRNPN n $width_input_n dn lp vrefn] \
    [list MRNNN n $width_input_n dn ln vrefp] \
    [list MSAP n $width_plate p1 rp vcmota] \
    [list MSAN n $width_plate p1 rn vcmota] \
    [list MSBP n $width_plate p2 rp sp] \
    [list MSBN n $width_plate p2 rn sn] \
    [list MZP n $width_reset rst sp vcmota] \
    [list MZN n $width_reset rst sn vcmota] \
    [list MZOPN n $width_reset rst outn outp] \
    [list MZONN n $width_reset rst outp outn] \
    [list MRSTN n $width_inverter_n rst rstb vss] \
    [list MINPP p $width_input_p sinb lp vinp] \
    [list MINNP p $width_input_p sinb ln vinn] \
    [list MTMPP p $width_input_p scmb lp vcm] \
    [list MTMNP p $width_input_p scmb ln vcm] \
    [list MRPPP p $width_input_p dpb lp vrefp] \
    [list MRPNP p $width_input_p dpb ln vrefn] \
    [list MRNPP p $width_input_p dnb lp vrefn] \
    [list MRNNP p $width_input_p dnb ln vrefp] \
    [list MZOPP p $width_reset_p rstb outn outp] \
    [list MZONP p $width_reset_p rstb outp outn] \
    [list MRSTP p $width_inverter_p rst rstb vdd] \
]

source [file join [file dirname [info script]] draw.tcl]

drc off
snap internal
load sc1
box 0 0 0 0

# switch row and its channel
set ring_margin 0.74
lassign [switch_row $devices $length $device_pitch $ring_margin] device_x row_end
set channel_bottom 14.0
set spine_left [expr {-2.0 - [llength $spine_nets] * $track_pitch}]
switch_risers $devices $device_x $ring_margin

# switch channel tracks, each to its last riser; shields run the full row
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

# capacitor array: 6 x 8 active units in a ring of dummies
set pattern {}
foreach row $half {
    lappend pattern $row
}
for {set r [expr {[llength $half] - 1}]} {$r >= 0} {incr r -1} {
    lappend pattern [lreverse [lindex $half $r]]
}
set columns [expr {[llength [lindex $half 0]] + 2}]
set rows [expr {[llength $pattern] + 2}]
set unit [magic::gencell_makecell sg13g2::cap_cmim w $unit_side l $unit_side]
set plate_half [expr {$unit_side / 2.0 + 0.6}]
set array_bottom [expr {$channel_bottom + [llength $switch_nets] * $track_pitch + 3.0}]
set channel_height [expr {[llength $array_nets] * $track_pitch}]

for {set r 0} {$r < $rows} {incr r} {
    set base [expr {$array_bottom + $r * $row_pitch}]
    set kinds {}
    for {set c 0} {$c < $columns} {incr c} {
        set kind D
        if {$r > 0 && $r < $rows - 1 && $c > 0 && $c < $columns - 1} {
            set kind [lindex $pattern [expr {$r - 1}] [expr {$c - 1}]]
        }
        lappend kinds $kind
    }

    # each signal track ends just past the last unit that uses it
    array unset reach
    set reach(vss) [expr {$columns * $column_pitch}]
    for {set c 0} {$c < $columns} {incr c} {
        foreach net $plates([lindex $kinds $c]) {
            set reach($net) [expr {($c + 1) * $column_pitch}]
        }
    }
    for {set index [expr {[llength $array_nets] - 1}]} {$index >= 0} {incr index -1} {
        set net [lindex $array_nets $index]
        set y [expr {$base + $channel_height - ($index + 1) * $track_pitch}]
        set array_y($r,$net) $y
        if {$net ne "-" && [info exists reach($net)]} {
            lappend array_tracks($net) $y
            rect m4 [expr {$spine_left - 0.5}] $y $reach($net) [expr {$y + $track_width}]
        }
    }

    set cy [expr {$base + $channel_height + 1.5 + $plate_half}]
    for {set c 0} {$c < $columns} {incr c} {
        set kind [lindex $kinds $c]
        lassign $plates($kind) top bottom
        set cx [expr {($c + 0.5) * $column_pitch}]
        place $unit C${kind}_${r}_$c $cx $cy

        # top plate strap on TopMetal1, dropped by TopVia1 and Via4
        set y $array_y($r,$top)
        set x1 [expr {$cx - 5.5}]
        set x2 [expr {$cx - 3.86}]
        set ym [expr {$y + $track_width / 2.0}]
        rect m6 $x1 [expr {$ym - 0.82}] $x2 [expr {$cy - 5.0}]
        rect via5 [expr {$x1 + 0.42}] [expr {$ym - 0.4}] [expr {$x2 - 0.42}] [expr {$ym + 0.4}]
        rect via4 [expr {$x1 + 0.62}] $y [expr {$x1 + 1.02}] [expr {$y + $track_width}]

        # bottom plate strap on Metal5
        set y $array_y($r,$bottom)
        rect m5 [expr {$cx + 3.5}] $y [expr {$cx + 4.1}] [expr {$cy - 6.0}]
        rect via4 [expr {$cx + 3.6}] $y [expr {$cx + 4.0}] [expr {$y + $track_width}]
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
puts "sc1 size [box size]"
gds write sc1.gds
quit -noprompt
