set gap 14.0
set stub_room 4.5
set riser_pitch 1.0
set wire 0.4

# sc2 port, ota2 port, integ2 port; the integrator inverts, so sc2's out2p is integ2's outn
set joins {
    {sp inp {}}
    {sn inn {}}
    {out2p outp outn}
    {out2n outn outp}
    {vcm vocm vcm}
    {vdd vdd vdd}
    {vss vss vss}
}
set sc2_ports {v1p v1n vrefp vrefn vcmota p1 p1d p1db p2 p2d p2db dp dpb dn dnb rst}

source [file join [file dirname [info script]] draw.tcl]

drc off
snap internal
units microns

# Both cells are written back as they were read, because Magic would drop
# the EXTBlock layer over ota2's rppd resistors.
gds readonly true
gds read sc2.gds
gds read ota2.gds

foreach join $joins {
    lassign $join sc2_name ota2_name
    set sc2_pin($sc2_name) [pin sc2 $sc2_name]
    set ota2_pin($ota2_name) [pin ota2 $ota2_name]
}
foreach name $sc2_ports {
    set sc2_pin($name) [pin sc2 $name]
}
set ota2_pin(ibias) [pin ota2 ibias]
lassign [bounds sc2] sc2_left sc2_bottom
lassign [bounds ota2] ota2_x1 ota2_y1 ota2_x2 ota2_y2

# ota2 left of sc2, mirrored so that its inputs face sc2 and lie in its
# lower half as the summing-node tracks do. It sits on sc2's bottom edge
# with room for the stubs of its outputs and vdd below it, so the summing
# nodes rise about 30 um in the gap: levelling the inputs with the tracks,
# as integ1 does, would add that much to the whole cell's height.
lassign $ota2_pin(inp) x1 y1 x2 y2
set flip [expr {$x1 - $ota2_x1 < $ota2_x2 - $x2}]
set upside [expr {$ota2_y2 - $y2 < $y1 - $ota2_y1}]
set right [expr {$sc2_left - $gap}]
set left [expr {$right - ($ota2_x2 - $ota2_x1)}]
set bottom [expr {$sc2_bottom + $stub_room}]
set top [expr {$bottom + $ota2_y2 - $ota2_y1}]

load integ2
box 0 0 0 0
getcell sc2 child 0 0
identify xsc
place_oriented ota2 xota $left $bottom $flip $upside

# ota2 pins in integ2 coordinates
foreach name [array names ota2_pin] {
    set ota2_pin($name) [moved_pin $ota2_pin($name) [list $ota2_x1 $ota2_y1 $ota2_x2 $ota2_y2] $left $bottom $flip $upside]
}

# a pin's stub out of ota2 to a point on metal2 just outside its edge
array set slots {above 0 below 0}
proc stub {name} {
    global ota2_pin left right bottom top wire slots
    return [edge_stub $ota2_pin($name) $name [list $left $right $bottom $top] $wire slots]
}

# Top and bottom pins nearest the channel take the slots nearest ota2, so
# no stub crosses another pin's metal2 run.
set order {}
foreach name [concat [lmap join $joins {lindex $join 1}] ibias] {
    lappend order [list $name [lindex $ota2_pin($name) 0]]
}
set order [lsort -real -decreasing -index 1 $order]
foreach item $order {
    set name [lindex $item 0]
    set exit($name) [stub $name]
}

# The output nearer the gap gets its metal2 run lengthened away from the
# gap to match the other's. ota2's outputs lie 47 and 123 um from its edge,
# which left them 10 fF apart.
set index 0
foreach join $joins {
    lassign $join sc2_name ota2_name
    set run($ota2_name) [expr {$right + 2.0 + $index * $riser_pitch - [lindex $exit($ota2_name) 0]}]
    incr index
}
set longest [expr {max($run(outp), $run(outn))}]
foreach name {outp outn} {
    set extra($name) [expr {$longest - $run($name)}]
}
foreach name [array names ota2_pin] {
    if {[lindex $ota2_pin($name) 4] eq "metal2"} {
        error "ota2 pin $name on metal2 would meet a lengthened output run"
    }
}

# risers on Metal3 between the cells, joined to the sc2 tracks on Metal4
set port_index 0
set index 0
foreach join $joins {
    lassign $join sc2_name ota2_name integ2_name
    set x1 [expr {$right + 2.0 + $index * $riser_pitch}]
    set x2 [expr {$x1 + $wire}]
    lassign $exit($ota2_name) qx qy
    lassign $sc2_pin($sc2_name) px1 py1 px2 py2
    set ty [expr {($py1 + $py2) / 2.0}]
    set half [expr {$wire / 2.0}]
    if {[info exists extra($ota2_name)]} {
        set qx_end [expr {$qx - $extra($ota2_name)}]
    } else {
        set qx_end $qx
    }

    rect m2 [expr {min($qx_end, $x1) - $half}] [expr {$qy - $half}] [expr {max($qx, $x2) + $half}] [expr {$qy + $half}]
    rect via2 $x1 [expr {$qy - $half}] $x2 [expr {$qy + $half}]
    rect m3 $x1 [expr {min($qy, $ty) - $half}] $x2 [expr {max($qy, $ty) + $half}]
    rect via3 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
    rect m4 $x1 [expr {$ty - $half}] [expr {$px1 + 0.5}] [expr {$ty + $half}]
    if {$integ2_name ne ""} {
        port_label $integ2_name m4 [expr {$px1 - 1.0}] [expr {$ty - $half}] $px1 [expr {$ty + $half}]
    }
    incr index
}

# the other ports: sc2's tracks and ota2's bias input
foreach name $sc2_ports {
    lassign $sc2_pin($name) px1 py1 px2 py2
    rect m4 [expr {$px1 - 1.0}] $py1 [expr {$px1 + 0.5}] $py2
    port_label $name m4 [expr {$px1 - 1.0}] $py1 $px1 $py2
}
lassign $exit(ibias) qx qy
rect m2 [expr {$qx - 0.2}] [expr {$qy - 0.2}] [expr {$qx + 0.2}] [expr {$qy + 0.2}]
port_label ibias m2 [expr {$qx - 0.2}] [expr {$qy - 0.2}] [expr {$qx + 0.2}] [expr {$qy + 0.2}]

select top cell
puts "integ2 size [box size]"
puts "integ2 area [format %.0f [expr {[lindex [box size] 0] * [lindex [box size] 1]}]] um2"
gds write integ2.gds
quit -noprompt
