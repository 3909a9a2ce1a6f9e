set gap 14.0
set riser_pitch 1.0
set wire 0.4

# sc1 port, ota1 port, integ1 port; the integrator inverts, so sc1's outp is integ1's outn
set joins {
    {sp inp {}}
    {sn inn {}}
    {outp outp outn}
    {outn outn outp}
    {vcm vocm vcm}
    {vdd vdd vdd}
    {vss vss vss}
}
set sc1_ports {vinp vinn vrefp vrefn vcmota p1 p2 sin sinb scm scmb dp dpb dn dnb rst}

source [file join [file dirname [info script]] draw.tcl]

drc off
snap internal
units microns

# Both cells are written back as they were read, because Magic would drop
# the EXTBlock layer over ota1's rppd resistors.
gds readonly true
gds read sc1.gds
gds read ota1.gds

foreach join $joins {
    lassign $join sc1_name ota1_name
    set sc1_pin($sc1_name) [pin sc1 $sc1_name]
    set ota1_pin($ota1_name) [pin ota1 $ota1_name]
}
foreach name $sc1_ports {
    set sc1_pin($name) [pin sc1 $name]
}
set ota1_pin(ibias) [pin ota1 ibias]
lassign [bounds sc1] sc1_left
lassign [bounds ota1] ota1_x1 ota1_y1 ota1_x2 ota1_y2

# ota1 left of sc1, its inputs level with the summing-node tracks, mirrored
# so that they face sc1 and lie near the bottom as the tracks do
lassign $ota1_pin(inp) x1 y1 x2 y2
set flip [expr {$x1 - $ota1_x1 < $ota1_x2 - $x2}]
set upside [expr {$ota1_y2 - $y2 < $y1 - $ota1_y1}]
set target [expr {([lindex $sc1_pin(sp) 1] + [lindex $sc1_pin(sn) 1]) / 2.0}]
set source [expr {([lindex $ota1_pin(inp) 1] + [lindex $ota1_pin(inn) 1]) / 2.0}]
if {$upside} {
    set source [expr {$ota1_y1 + $ota1_y2 - $source}]
}
set right [expr {$sc1_left - $gap}]
set left [expr {$right - ($ota1_x2 - $ota1_x1)}]
set bottom [expr {$ota1_y1 + $target - $source}]
set top [expr {$bottom + $ota1_y2 - $ota1_y1}]

load integ1
box 0 0 0 0
getcell sc1 child 0 0
identify xsc
place_oriented ota1 xota $left $bottom $flip $upside

# ota1 pins in integ1 coordinates
foreach name [array names ota1_pin] {
    set ota1_pin($name) [moved_pin $ota1_pin($name) [list $ota1_x1 $ota1_y1 $ota1_x2 $ota1_y2] $left $bottom $flip $upside]
}

# a pin's stub out of ota1 to a point on metal2 just outside its edge
array set slots {above 0 below 0}
proc stub {name} {
    global ota1_pin left right bottom top wire slots
    return [edge_stub $ota1_pin($name) $name [list $left $right $bottom $top] $wire slots]
}

# Top and bottom pins nearest the channel take the slots nearest ota1, so
# no stub crosses another pin's metal2 run.
set order {}
foreach name [concat [lmap join $joins {lindex $join 1}] ibias] {
    lappend order [list $name [lindex $ota1_pin($name) 0]]
}
set order [lsort -real -decreasing -index 1 $order]
foreach item $order {
    set name [lindex $item 0]
    set exit($name) [stub $name]
}

# risers on Metal3 between the cells, joined to the sc1 tracks on Metal4
set port_index 0
set index 0
foreach join $joins {
    lassign $join sc1_name ota1_name integ1_name
    set x1 [expr {$right + 2.0 + $index * $riser_pitch}]
    set x2 [expr {$x1 + $wire}]
    lassign $exit($ota1_name) qx qy
    lassign $sc1_pin($sc1_name) px1 py1 px2 py2
    set ty [expr {($py1 + $py2) / 2.0}]
    set half [expr {$wire / 2.0}]

    rect m2 [expr {min($qx, $x1) - $half}] [expr {$qy - $half}] [expr {max($qx, $x2) + $half}] [expr {$qy + $half}]
    rect via2 $x1 [expr {$qy - $half}] $x2 [expr {$qy + $half}]
    rect m3 $x1 [expr {min($qy, $ty) - $half}] $x2 [expr {max($qy, $ty) + $half}]
    rect via3 $x1 [expr {$ty - $half}] $x2 [expr {$ty + $half}]
    rect m4 $x1 [expr {$ty - $half}] [expr {$px1 + 0.5}] [expr {$ty + $half}]
    if {$integ1_name ne ""} {
        port_label $integ1_name m4 [expr {$px1 - 1.0}] [expr {$ty - $half}] $px1 [expr {$ty + $half}]
    }
    incr index
}

# the other ports: sc1's tracks and ota1's bias input
foreach name $sc1_ports {
    lassign $sc1_pin($name) px1 py1 px2 py2
    rect m4 [expr {$px1 - 1.0}] $py1 [expr {$px1 + 0.5}] $py2
    port_label $name m4 [expr {$px1 - 1.0}] $py1 $px1 $py2
}
lassign $exit(ibias) qx qy
rect m2 [expr {$qx - 0.2}] [expr {$qy - 0.2}] [expr {$qx + 0.2}] [expr {$qy + 0.2}]
port_label ibias m2 [expr {$qx - 0.2}] [expr {$qy - 0.2}] [expr {$qx + 0.2}] [expr {$qy + 0.2}]

select top cell
puts "integ1 size [box size]"
gds write integ1.gds
quit -noprompt
