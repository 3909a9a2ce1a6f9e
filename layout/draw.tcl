# drawing procs sourced by every layout script, coordinates in um

proc on_grid {v} { return [format %.3f [expr {round($v * 200.0) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    paint $layer
}

proc square {layer x y size} {
    set h [expr {$size / 2.0}]
    rect $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# tap ring of 0.5 um sides
proc ring {diff cont x1 y1 x2 y2} {
    foreach side [list [list $x1 $y1 $x2 [expr {$y1 + 0.5}]] \
                      [list $x1 [expr {$y2 - 0.5}] $x2 $y2] \
                      [list $x1 $y1 [expr {$x1 + 0.5}] $y2] \
                      [list [expr {$x2 - 0.5}] $y1 $x2 $y2]] {
        lassign $side a b c d
        rect $diff $a $b $c $d
        rect $cont [expr {$a + 0.08}] [expr {$b + 0.08}] [expr {$c - 0.08}] [expr {$d - 0.08}]
    }
}

# vias of one square from metal `from` up to metal `to`, with the metal between
proc via_stack {x y size from to} {
    for {set level $from} {$level < $to} {incr level} {
        square via$level $x $y $size
        if {$level > $from} {
            square metal$level $x $y [expr {$size + 0.2}]
        }
    }
}

proc place {cell name x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $cell child 0 0
    identify $name
}

# with no index, ports are numbered in the order they are labelled
proc port_label {net layer x1 y1 x2 y2 {index ""}} {
    global port_index
    if {$index eq ""} {
        set index [incr port_index]
    }
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $net c $layer
    port make $index
}

# Switch row: guard-ringed devices {name type w gate drain source} of one
# length, ring bottoms on y = 0, the n devices first. Each device's drain,
# gate and source rise to the switch channel through riser, which needs the
# globals channel_bottom, track_pitch and switch_nets, and records how far
# each track must reach in switch_reach. Returns the device centres and the
# row's end.
proc switch_track_y {net} {
    global channel_bottom track_pitch switch_nets
    return [expr {$channel_bottom + [lsearch $switch_nets $net] * $track_pitch}]
}

proc riser {x1 x2 y_from net} {
    global switch_reach
    if {![info exists switch_reach($net)] || $x2 > $switch_reach($net)} {
        set switch_reach($net) $x2
    }
    set y [switch_track_y $net]
    rect m3 $x1 $y_from $x2 [expr {$y + 0.4}]
    rect via3 $x1 $y $x2 [expr {$y + 0.4}]
}

proc switch_row {devices length device_pitch ring_margin} {
    set x 2.0
    set previous n
    set device_x {}
    foreach device $devices {
        lassign $device name type w gate drain source
        if {$type ne $previous} {
            set x [expr {$x + 3.0}]
            set previous $type
        }
        set cell [magic::gencell_makecell sg13g2::sg13_lv_${type}mos w $w l $length nf 1 guard 1]
        set y [expr {$w / 2.0 + $ring_margin}]
        place $cell $name $x $y
        lappend device_x $x
        set x [expr {$x + $device_pitch}]
    }
    set row_end $x

    # ring ties along the row bottom
    set first_p [lsearch -index 1 $devices p]
    set last_n [lindex $device_x [expr {$first_p - 1}]]
    set first_p_x [lindex $device_x $first_p]
    set last_p [lindex $device_x end]
    rect m1 -1.6 0.0 [expr {$last_n + 0.6}] 0.2
    rect m1 [expr {$first_p_x - 0.6}] 0.0 [expr {$last_p + 2.2}] 0.2
    return [list $device_x $row_end]
}

# drain left, gate centre, source right, then the ring ties up to vss and vdd
proc switch_risers {devices device_x ring_margin} {
    foreach device $devices x $device_x {
        lassign $device name type w gate drain source
        set y [expr {$w / 2.0 + $ring_margin}]
        set flag [expr {$y - 0.15}]
        rect m2 [expr {$x - 1.2}] $flag [expr {$x - 0.155}] [expr {$flag + 0.3}]
        rect via2 [expr {$x - 1.2}] $flag [expr {$x - 0.8}] [expr {$flag + 0.4}]
        riser [expr {$x - 1.2}] [expr {$x - 0.8}] $flag $drain
        rect m2 [expr {$x + 0.155}] $flag [expr {$x + 1.2}] [expr {$flag + 0.3}]
        rect via2 [expr {$x + 0.8}] $flag [expr {$x + 1.2}] [expr {$flag + 0.4}]
        riser [expr {$x + 0.8}] [expr {$x + 1.2}] $flag $source
        set pad [expr {$y + $w / 2.0 + 0.1}]
        rect m2 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.4}]
        rect via2 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.4}]
        riser [expr {$x - 0.2}] [expr {$x + 0.2}] $pad $gate
        set pad [expr {$y - $w / 2.0 - 0.5}]
        rect m2 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.4}]
    }

    rect via1 -1.6 0.0 -1.2 0.4
    rect via2 -1.6 0.0 -1.2 0.4
    riser -1.6 -1.2 0.0 vss
    set tie [expr {[lindex $device_x end] + 1.8}]
    rect via1 $tie 0.0 [expr {$tie + 0.4}] 0.4
    rect via2 $tie 0.0 [expr {$tie + 0.4}] 0.4
    riser $tie [expr {$tie + 0.4}] 0.0 vdd
}

# Metal3 spines left of the switch row, each from the switch channel through
# every array channel where its net has a track ("-" keeps a slot empty)
proc spines {spine_nets tracks_name track_width} {
    global track_pitch switch_nets channel_bottom
    upvar $tracks_name array_tracks
    set index 0
    foreach net $spine_nets {
        set x2 [expr {-2.0 - $index * $track_pitch}]
        set x1 [expr {$x2 - $track_width}]
        if {$net eq "-"} {
            incr index
            continue
        }
        set levels $array_tracks($net)
        for {set i 0} {$i < [llength $switch_nets]} {incr i} {
            if {[lindex $switch_nets $i] eq $net} {
                lappend levels [expr {$channel_bottom + $i * $track_pitch}]
            }
        }
        set levels [lsort -real $levels]
        rect m3 $x1 [lindex $levels 0] $x2 [expr {[lindex $levels end] + $track_width}]
        foreach y $levels {
            rect via3 $x1 $y $x2 [expr {$y + $track_width}]
        }
        incr index
    }
}

# m2 stub from a terminal to its track

proc hook {net x yterm ytrack} {
    global hooks
    rect metal2 [expr {$x - 0.15}] [expr {min($yterm, $ytrack) - 0.15}] \
        [expr {$x + 0.15}] [expr {max($yterm, $ytrack) + 0.15}]
    square via2 $x $ytrack 0.4
    lappend hooks [list metal3 $net $ytrack $x]
}

# ring bottom side to its net through m1, via1 and via2

proc ring_hook {net x y} {
    global hooks
    square via1 $x $y 0.4
    square via2 $x $y 0.4
    lappend hooks [list metal3 $net $y $x]
}


proc stack_hook {net x yterm ytrack} {
    global hooks
    rect metal2 [expr {$x - 0.18}] [expr {min($yterm, $ytrack) - 0.18}] \
        [expr {$x + 0.18}] [expr {max($yterm, $ytrack) + 0.18}]
    square via2 $x $ytrack 0.4
    square via3 $x $ytrack 0.4
    square via4 $x $ytrack 0.4
    lappend hooks [list metal5 $net $ytrack $x]
}

# resistors, vertical, in one band of m5 tracks above and below

proc resistor {name w l x y} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    magic::gencell sg13g2::rppd $name w $w l $l bar 0 guard 0
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    select clear
    return [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.15}] [expr {$y2 - 0.15}] $x2]
}

# units of two fingers: source, drain, source

proc finger_units {pattern nets gate source} {
    set gates {}
    set stripes {}
    foreach u $pattern {
        lappend gates [lindex $gate $u] [lindex $gate $u]
        lappend stripes [lindex $nets $u] $source
    }
    return [list $gates $stripes]
}

# a b b a a b ..., common-centroid for an even count

proc interleave {count a b} {
    set order {}
    for {set i 0} {$i < $count} {incr i} {
        if {$i % 2 == 0} { lappend order $a $b } else { lappend order $b $a }
    }
    return $order
}


proc pair_row {pattern drains gates source bulk} {
    lassign [finger_units $pattern $drains $gates $source] g s
    return [list [concat $bulk $g $bulk] [concat $bulk $source $s $bulk]]
}

# A row of devices {w l gates stripes} from x0, y0: source and drain tracks
# below and gate tracks above, each terminal hooked to its track. Returns the
# row's left and right edges and the top of its gate tracks.
proc device_row {name type x0 y0 margin sdnets gatenets groups} {
    global track_pitch
    set sdtrack {}
    set y [expr {$y0 + $margin + 0.9}]
    foreach net $sdnets {
        dict set sdtrack $net $y
        set y [expr {$y + $track_pitch}]
    }
    set dbot [expr {$y + 0.6}]
    set wmax 0
    foreach group $groups { set wmax [expr {max($wmax, [lindex $group 0])}] }
    set y [expr {$dbot + $wmax + 1.1}]
    set gtrack {}
    foreach net $gatenets {
        dict set gtrack $net $y
        set y [expr {$y + $track_pitch}]
    }
    set ytop [expr {$y - $track_pitch + 0.8}]

    set x [expr {$x0 + $margin + 1.0}]
    set index 0
    foreach group $groups {
        lassign $group w l gates stripes
        set nf [llength $gates]
        set below [expr {$type eq "pmos" ? 0.31 : 0.18}]
        box values [on_grid $x] [on_grid [expr {$dbot - $below}]] [on_grid $x] [on_grid [expr {$dbot - $below}]]
        set inst ${name}_$index
        magic::gencell sg13g2::sg13_lv_$type $inst w $w l $l nf $nf botc 0
        select cell $inst
        lassign [select bbox] bx1 by1 bx2 by2
        select clear
        set cx [expr {($bx1 + $bx2) / 2.0}]
        set dtop [expr {$by2 - 0.37}]
        set pitch [expr {$l + 0.38}]
        for {set k 0} {$k <= $nf} {incr k} {
            set xs [expr {$cx + ($k - $nf / 2.0) * $pitch}]
            hook [lindex $stripes $k] $xs [expr {$dtop - $w + 0.3}] [dict get $sdtrack [lindex $stripes $k]]
        }
        for {set k 0} {$k < $nf} {incr k} {
            set xg [expr {$cx + ($k - $nf / 2.0 + 0.5) * $pitch}]
            hook [lindex $gates $k] $xg [expr {$dtop + 0.22}] [dict get $gtrack [lindex $gates $k]]
        }
        set x [expr {$bx2 + 1.0}]
        incr index
    }
    set x1 $x0
    set x2 [expr {$x + $margin}]
    return [list $x1 $x2 $ytop]
}

# bounding box of a loaded cell
proc bounds {cell} {
    load $cell
    box 0 0 0 0
    select top cell
    set values [box values]
    select clear
    return $values
}

# a labelled pin of a cell: its box and its layer
proc pin {cell name} {
    load $cell
    box 0 0 0 0
    if {[catch {findlabel $name}]} {
        error "$cell has no label $name"
    }
    set values [box values]
    select clear
    select area label
    set layer [setlabel layer]
    select clear
    return [concat $values [list $layer]]
}

# vias from a pin's metal to metal2
proc drop {layer x1 y1 x2 y2} {
    set stacks {metal1 via1 metal2 {} metal3 via2 metal4 {via3 via2} metal5 {via4 via3 via2}}
    if {![dict exists $stacks $layer]} {
        error "pin on $layer"
    }
    foreach via [dict get $stacks $layer] {
        rect $via $x1 $y1 $x2 $y2
    }
}

# a child cell with its lower left corner at left, bottom, mirrored as asked
proc place_oriented {cell name left bottom flip upside} {
    box ${left}um ${bottom}um ${left}um ${bottom}um
    getcell $cell child ll
    identify $name
    if {$flip} {
        sideways
    }
    if {$upside} {
        upsidedown
    }
    lassign [select bbox] x1 y1
    move by [expr {$left - $x1}]um [expr {$bottom - $y1}]um
    select clear
}

# a child's pin in its parent's coordinates, for place_oriented
proc moved_pin {pin cellbox left bottom flip upside} {
    lassign $pin x1 y1 x2 y2 layer
    lassign $cellbox cx1 cy1 cx2 cy2
    if {$flip} {
        lassign [list [expr {$cx1 + $cx2 - $x2}] [expr {$cx1 + $cx2 - $x1}]] x1 x2
    }
    if {$upside} {
        lassign [list [expr {$cy1 + $cy2 - $y2}] [expr {$cy1 + $cy2 - $y1}]] y1 y2
    }
    return [list [expr {$left + $x1 - $cx1}] [expr {$bottom + $y1 - $cy1}] \
        [expr {$left + $x2 - $cx1}] [expr {$bottom + $y2 - $cy1}] $layer]
}

# A pin's stub out of a placed child (left right bottom top) to a point on
# metal2 just outside the nearest edge other than the left one. Stubs on the
# top and bottom edges take the next slot out, counted in slots(above) and
# slots(below).
proc edge_stub {pin name edges wire slots_name} {
    upvar $slots_name slots
    lassign $pin x1 y1 x2 y2 layer
    lassign $edges left right bottom top
    set xc [expr {($x1 + $x2) / 2.0}]
    set yc [expr {($y1 + $y2) / 2.0}]
    set distances [list [expr {$right - $x2}] [expr {$top - $y2}] [expr {$y1 - $bottom}] [expr {$x1 - $left}]]
    set edge [lindex {right top bottom left} [lsearch -real $distances [tcl::mathfunc::min {*}$distances]]]
    set half [expr {$wire / 2.0}]
    switch $edge {
        right {
            set qx [expr {$right + 1.0}]
            set qy $yc
            rect $layer $x1 [expr {$qy - $half}] [expr {$qx + $half}] [expr {$qy + $half}]
        }
        top {
            set qx $xc
            set qy [expr {$top + 1.0 + [incr slots(above)] * 1.0}]
            rect $layer [expr {$qx - $half}] $y1 [expr {$qx + $half}] [expr {$qy + $half}]
        }
        bottom {
            set qx $xc
            set qy [expr {$bottom - 1.0 - [incr slots(below)] * 1.0}]
            rect $layer [expr {$qx - $half}] [expr {$qy - $half}] [expr {$qx + $half}] $y2
        }
        left {
            error "pin $name faces away from the channel"
        }
    }
    drop $layer [expr {$qx - $half}] [expr {$qy - $half}] [expr {$qx + $half}] [expr {$qy + $half}]
    return [list $qx $qy]
}

# Magic writes no EXTBlock (111/0) over rppd, so it is added to the written
# GDS: the poly heads and body of each resistor cell, grown by 0.18 um.
proc add_extblock {gds} {
    global env
    set python [expr {[info exists env(PYTHON_EXE)] ? $env(PYTHON_EXE) : "python3"}]
    exec $python -c {
import sys
import klayout.db as db
layout = db.Layout()
layout.read(sys.argv[1])
poly = layout.layer(5, 0)
body = layout.layer(128, 0)
block = layout.layer(111, 0)
for cell in layout.each_cell():
    if cell.name.startswith("rppd"):
        region = db.Region(cell.begin_shapes_rec(poly))
        region += db.Region(cell.begin_shapes_rec(body))
        region.merge()
        cell.shapes(block).insert(region.sized(int(0.18 / layout.dbu)))
layout.write(sys.argv[1])
} $gds
}
