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

proc port_label {net layer x1 y1 x2 y2 index} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
    label $net c $layer
    port make $index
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
