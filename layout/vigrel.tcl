set wire 0.36
set pitch 0.6
set bus_pitch 0.8
set space 0.21

source [file join [file dirname [info script]] draw.tcl]

drc off
snap internal
units microns

# Every block is written back as it was read, because Magic would drop the
# EXTBlock layer over the rppd resistors.
gds readonly true
foreach cell {integ1 integ2 comparator bias clkgen} {
    gds read $cell.gds
    set cellbox($cell) [bounds $cell]
}

set integ1_names {vinp vinn vrefp vrefn vcm vcmota outp outn p1 p2 sin sinb scm scmb dp dpb dn dnb rst ibias vdd vss}
set integ2_names {v1p v1n vrefp vrefn vcm vcmota outp outn p1 p1d p1db p2 p2d p2db dp dpb dn dnb rst ibias vdd vss}
set clkgen_names {clk rst test y p1 p1d p1db p2 p2d p2db sin sinb scm scmb dp dpb dn dnb strobe vdd vss}
foreach name $integ1_names { set raw(integ1,$name) [pin integ1 $name] }
foreach name $integ2_names { set raw(integ2,$name) [pin integ2 $name] }
foreach name {inp inn strobe rst y vdd vss} { set raw(comparator,$name) [pin comparator $name] }
foreach name {ib1 ib2 vcm vcmota vdd vss} { set raw(bias,$name) [pin bias $name] }
foreach name $clkgen_names { set raw(clkgen,$name) [pin clkgen $name] }

proc size {cell} {
    global cellbox
    lassign $cellbox($cell) x1 y1 x2 y2
    return [list [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# floor plan
set ring_outer 0.0
set ring_inner 4.0
set ring_width 3.0
set pin_zone 4.5
set side [expr {$ring_inner + $ring_width + 1.5}]
set base [expr {$pin_zone + $side}]
set bus_bottom [expr {$base + [lindex [size clkgen] 1] + 1.5}]
# rst, scm and scmb hold still in normal operation, so they stand between
# phases that must not kick each other
set bus_tracks {
    vdd strobe p1 rst p2 p1d p1db scm p2d p2db scmb sin sinb dp dpb dn dnb
    vss v1p v1n vss vrefp vrefn vss vcm vss vcmota vss ib1 vss
}
set bus_top [expr {$bus_bottom + ([llength $bus_tracks] - 1) * $bus_pitch}]

lassign [size integ1] integ1_width integ1_height
lassign [size integ2] integ2_width integ2_height
lassign [size bias] bias_width bias_height
lassign [size comparator] comparator_width comparator_height
set left(integ1) $side
set bottom(integ1) $base
set integ1_right [expr {$side + $integ1_width}]

# vertical tracks from the bias down the gap beside integ1
set gap_nets {vss vcm vss vcmota vss ib1 ib2}
set gap_x0 [expr {$integ1_right + 1.6}]
set right_column [expr {$gap_x0 + ([llength $gap_nets] - 1) * $pitch + 2.0}]

set left(integ2) $right_column
set bottom(integ2) [expr {$bus_top + 2.5}]
set integ2_top [expr {$bottom(integ2) + $integ2_height}]
set mini_tracks {vss vcmota vss ib2}
set mini_bottom [expr {$integ2_top + 1.0}]
set left(bias) $right_column
set bottom(bias) [expr {$mini_bottom + ([llength $mini_tracks] - 1) * $pitch + 1.5}]
set left(comparator) [expr {$right_column + $integ2_width + 5.24}]
set bottom(comparator) $bottom(integ2)
set comparator_left $left(comparator)
# clkgen as far left as its outputs allow: the taps into integ2 fall in the
# gap between its p2 and p2d outputs
set left(clkgen) [expr {$right_column + 20.0}]
set bottom(clkgen) $base

set bit_x [expr {max($comparator_left + $comparator_width, $left(clkgen) + [lindex [size clkgen] 0]) + 1.2}]
set width [expr {$bit_x + 0.2 + $side}]
set height [expr {max($bottom(integ1) + $integ1_height, $bottom(bias) + $bias_height) + $base}]

# pins in the macro's coordinates
foreach key [array names raw] {
    lassign [split $key ,] cell name
    set at($key) [moved_pin $raw($key) $cellbox($cell) $left($cell) $bottom($cell) 0 0]
}
proc pin_x {key} { global at; lassign $at($key) x1 y1 x2 y2; return [expr {($x1 + $x2) / 2.0}] }
proc pin_y {key} { global at; lassign $at($key) x1 y1 x2 y2; return [expr {($y1 + $y2) / 2.0}] }

load vigrel
foreach {cell name} {integ1 xint1 integ2 xint2 comparator xcmp bias xbias clkgen xclk} {
    place_oriented $cell $name $left($cell) $bottom($cell) 0 0
}
load vigrel

# wires are recorded by net so that spacing between nets can be checked
set shapes {}
proc wire {layer net x1 y1 x2 y2} {
    global shapes
    rect $layer $x1 $y1 $x2 $y2
    lappend shapes [list $layer $net [expr {min($x1, $x2)}] [expr {min($y1, $y2)}] [expr {max($x1, $x2)}] [expr {max($y1, $y2)}]]
}
proc hwire {layer net y x1 x2} {
    global wire
    set h [expr {$wire / 2.0}]
    wire $layer $net [expr {min($x1, $x2) - $h}] [expr {$y - $h}] [expr {max($x1, $x2) + $h}] [expr {$y + $h}]
}
proc vwire {layer net x y1 y2} {
    global wire
    set h [expr {$wire / 2.0}]
    wire $layer $net [expr {$x - $h}] [expr {min($y1, $y2) - $h}] [expr {$x + $h}] [expr {max($y1, $y2) + $h}]
}
set via_metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
proc via {name net x y {size ""}} {
    global wire shapes via_metals
    if {$size eq ""} { set size $wire }
    square $name $x $y $size
    set h [expr {$size / 2.0}]
    foreach layer [dict get $via_metals $name] {
        lappend shapes [list $layer $net [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]]
    }
}
# metal1 up to metal5 at one point, pads of 0.4 um against the minimum areas
proc stack {net x y} {
    foreach name {via1 via2 via3 via4} {
        via $name $net $x $y 0.4
    }
}

# bus tracks along the channel between clkgen and integ2
set index 0
foreach net $bus_tracks {
    lappend track($net) [expr {$bus_bottom + $index * $bus_pitch}]
    incr index
}
# the second integrator's outputs run only right of the bias feed into integ1
set track(v2p) $track(vcmota)
set track(v2n) $track(ib1)
set bus_nets [lsort -unique [concat $bus_tracks v2p v2n]]
proc track_of {net} { global track; return [lindex $track($net) 0] }

# a vertical from a bus track on metal3 or metal5, ending at y
proc tap {net layer x y} {
    global reach
    set yt [track_of $net]
    vwire $layer $net $x $yt $y
    via [expr {$layer eq "m3" ? "via3" : "via4"}] $net $x $yt
    lappend reach($net) $x
}

# a block's metal4 port stub drawn out to x and joined to a vertical there
proc stub_to {key net layer x} {
    global at
    lassign $at($key) x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    wire m4 $net [expr {min($x - 0.18, $x1)}] $y1 [expr {max($x + 0.18, $x2)}] $y2
    via [expr {$layer eq "m3" ? "via3" : "via4"}] $net $x $y
    return $y
}

# channel taps: net, layer, offset from the ports' left edge
set px1 [lindex $at(integ1,vinp) 0]
set integ1_taps {
    {vcmota vcmota m5 -11.2} {vcm vcm m5 -6.4} {vdd vdd m5 -5.8}
    {outn v1n m5 -5.2} {outp v1p m5 -4.6} {vss vss m5 -4.0}
    {rst rst m3 -10.7} {scm scm m3 -10.1} {scmb scmb m3 -9.5}
    {p1 p1 m3 -4.0} {p2 p2 m3 -3.4} {sin sin m3 -2.8} {sinb sinb m3 -2.2}
    {dp dp m3 -1.6} {dpb dpb m3 -1.0} {dn dn m3 -0.4} {dnb dnb m3 0.2}
}
foreach item $integ1_taps {
    lassign $item name net layer offset
    set x [expr {$px1 + $offset}]
    tap $net $layer $x [stub_to integ1,$name $net $layer $x]
}

set px2 [lindex $at(integ2,v1p) 0]
set integ2_taps {
    {vss vss m5 -4.8} {vdd vdd m5 -5.4} {vcm vcm m5 -6.0}
    {v1p v1p m5 -7.2} {v1n v1n m5 -6.6} {outp v2p m5 -7.8} {outn v2n m5 -8.4}
    {vrefp vrefp m5 -10.2} {vrefn vrefn m5 -9.6}
    {rst rst m3 -12.3} {p1 p1 m3 -11.7} {p2 p2 m3 -11.1}
    {p1d p1d m3 -4.1} {p1db p1db m3 -3.5} {p2d p2d m3 -2.9} {p2db p2db m3 -2.3}
    {dp dp m3 -1.7} {dpb dpb m3 -1.1} {dn dn m3 -0.5} {dnb dnb m3 0.1}
}
foreach item $integ2_taps {
    lassign $item name net layer offset
    set x [expr {$px2 + $offset}]
    tap $net $layer $x [stub_to integ2,$name $net $layer $x]
}

# the ota bias inputs: metal3 pads in the channels
proc ibias_tap {key net} {
    global at
    lassign $at($key) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    via via3 $net $x $y 0.4
    via via4 $net $x $y 0.4
    return [list $x $y]
}
lassign [ibias_tap integ1,ibias ib1] x y
tap ib1 m5 $x $y

# reference pair and inputs of integ1 from the top edge, with vss shields
set top_y [expr {$height - $base + 0.75}]
set shield_top [expr {$height - $pin_zone - $ring_inner - $ring_width + 0.5}]
foreach {net offset} {vss -10.6 vinp -10.0 vinn -9.4 vss -8.8 vrefp -8.2 vrefn -7.6 vss -7.0} {
    set x [expr {$px1 + $offset}]
    if {$net eq "vss"} {
        vwire m5 vss $x $shield_top [track_of vss]
        lappend reach(vss) $x
        continue
    }
    set y [stub_to integ1,$net $net m5 $x]
    if {$net in {vrefp vrefn}} {
        tap $net m5 $x $top_y
    } else {
        vwire m5 $net $x $top_y $y
    }
    via via4 $net $x $top_y
    set top_column($net) $x
}

# shields of the reference pair into integ2
foreach offset {-10.8 -9.0} {
    set x [expr {$px2 + $offset}]
    tap vss m5 $x [expr {[pin_y integ2,vrefn] + 0.6}]
}

# bias lines down the gap; vcmota and ib2 turn into integ2 from above
set mini_index 0
foreach net $mini_tracks {
    lappend mini($net) [expr {$mini_bottom + $mini_index * $pitch}]
    incr mini_index
}
set gap_index 0
foreach net $gap_nets {
    set gap_column($net,$gap_index) [expr {$gap_x0 + $gap_index * $pitch}]
    incr gap_index
}

# bias pins pulled out of its left edge onto metal4
set bias_left $left(bias)
proc bias_exit {key net layer x} {
    global at bias_left
    lassign $at($key) x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    set exit_x [expr {$bias_left - 1.0}]
    wire $layer $net [expr {$exit_x - 0.2}] $y1 [expr {$x1 + 0.4}] $y2
    if {$layer eq "m3"} {
        via via3 $net $exit_x $y 0.4
    } else {
        via via4 $net $exit_x $y 0.4
    }
    hwire m4 $net $y $x $exit_x
    via via4 $net $x $y
    return $y
}

foreach {net index} {vss 0 vcm 1 vss 2 vcmota 3 vss 4 ib1 5 ib2 6} {
    set x $gap_column($net,$index)
    switch $net {
        vss {
            vwire m5 vss $x $shield_top [track_of vss]
        }
        vcm {
            tap vcm m5 $x [bias_exit bias,vcm vcm m5 $x]
        }
        vcmota {
            tap vcmota m5 $x [bias_exit bias,vcmota vcmota m5 $x]
            via via4 vcmota $x [lindex $mini(vcmota) 0]
        }
        ib1 {
            tap ib1 m5 $x [bias_exit bias,ib1 ib1 m3 $x]
        }
        ib2 {
            set y [bias_exit bias,ib2 ib2 m3 $x]
            vwire m5 ib2 $x $y [lindex $mini(ib2) 0]
            via via4 ib2 $x [lindex $mini(ib2) 0]
        }
    }
}

# metal4 tracks between integ2 and the bias
lassign [ibias_tap integ2,ibias ib2] ib2_x ib2_y
set vcmota_x [expr {$px2 - 11.4}]
set vcmota_y [stub_to integ2,vcmota vcmota m5 $vcmota_x]
vwire m5 vcmota $vcmota_x [lindex $mini(vcmota) 0] $vcmota_y
via via4 vcmota $vcmota_x [lindex $mini(vcmota) 0]
vwire m5 ib2 $ib2_x [lindex $mini(ib2) 0] $ib2_y
via via4 ib2 $ib2_x [lindex $mini(ib2) 0]
hwire m4 vcmota [lindex $mini(vcmota) 0] $gap_column(vcmota,3) $vcmota_x
hwire m4 ib2 [lindex $mini(ib2) 0] $gap_column(ib2,6) $ib2_x
foreach y $mini(vss) {
    hwire m4 vss $y $gap_column(vss,0) [expr {$ib2_x + 1.5}]
    foreach index {0 2 4} {
        via via4 vss $gap_column(vss,$index) $y
    }
}

# clkgen outputs up to their tracks
set clkgen_top [lindex $at(clkgen,p1) 3]
foreach net {p1 p2 p1d p1db p2d p2db sin sinb scm scmb dp dpb dn dnb strobe} {
    set x [pin_x clkgen,$net]
    tap $net m5 $x [expr {$clkgen_top - 0.2}]
}

# comparator: strobe, rst and supplies from the channel at its left edge
set strobe_x [expr {$comparator_left - 4.6}]
set rst_x [expr {$comparator_left - 3.4}]
set cvss_x [expr {$comparator_left - 2.8}]
set cvdd_x [expr {$comparator_left - 2.2}]
foreach {name x} [list strobe $strobe_x rst $rst_x] {
    tap $name m5 $x [stub_to comparator,$name $name m5 $x]
}
foreach {name x} [list vss $cvss_x vdd $cvdd_x] {
    lassign $at(comparator,$name) x1 y1 x2 y2
    set y [expr {($y1 + $y2) / 2.0}]
    wire m1 $name [expr {$x - 0.2}] $y1 $x2 $y2
    wire m1 $name [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    stack $name $x $y
    tap $name m5 $x $y
}
foreach {name net} {inp v2p inn v2n} {
    set x [pin_x comparator,$name]
    tap $net m5 $x [lindex $at(comparator,$name) 3]
}

# bit: the comparator's y down the right side to the bottom pin, with clkgen's y
set bit_top [stub_to comparator,y bit m5 $bit_x]
stub_to clkgen,y bit m5 $bit_x
set bottom_via [expr {$pin_zone + $ring_inner + $ring_width + 0.5 + 0.4}]
vwire m5 bit $bit_x $bit_top $bottom_via
via via4 bit $bit_x $bottom_via

# clkgen supplies at its left edge
set clkgen_left $left(clkgen)
foreach name {vdd vss} {
    lassign $at(clkgen,$name) x1 y1 x2 y2
    set x [expr {$clkgen_left - 1.0}]
    set y [expr {($y1 + $y2) / 2.0}]
    wire m1 $name [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x1 + 0.5}] [expr {$y + 0.3}]
    stack $name $x $y
    if {$name eq "vdd"} {
        tap vdd m5 $x $y
    } else {
        vwire m5 vss $x $y [expr {$pin_zone + $ring_inner + $ring_width}]
    }
}

# clk, rst and test up from the bottom edge into clkgen's left edge
set inputs {clk -22.0 rst -16.0 test -10.0}
foreach {net offset} $inputs {
    set x [expr {$clkgen_left + $offset}]
    set input_x($net) $x
    set y [stub_to clkgen,$net $net m5 $x]
    vwire m5 $net $x $bottom_via $y
    via via4 $net $x $bottom_via
}
tap rst m5 $input_x(rst) [pin_y clkgen,rst]

# straps from the bus to the bottom ring, in the free band under sc1
set vss_tracks $track(vss)
foreach x [list [expr {$px1 + 40.0}] [expr {$px1 + 90.0}]] {
    vwire m5 vss $x [expr {$pin_zone + $ring_inner + 1.0}] [lindex $vss_tracks end]
    foreach y $vss_tracks {
        via via4 vss $x $y
    }
    set x [expr {$x + 20.0}]
    set y [expr {$pin_zone + $ring_inner + $ring_width + 1.2}]
    tap vdd m5 $x $y
    via via4 vdd $x $y
    set ring_y [expr {$pin_zone + $ring_outer + $ring_width / 2.0}]
    vwire m4 vdd $x $y $ring_y
    via via4 vdd $x $ring_y
}

# vss shields and guards join every vss track they cross
foreach shape $shapes {
    lassign $shape layer net x1 y1 x2 y2
    if {$net ne "vss" || $layer ne "m5" || $x2 - $x1 > 0.5} { continue }
    set x [expr {($x1 + $x2) / 2.0}]
    foreach y $vss_tracks {
        if {$y > $y1 + 0.1 && $y < $y2 - 0.1} {
            lappend joins_vss [list $x $y]
        }
    }
}
foreach join [lsort -unique $joins_vss] {
    via via4 vss {*}$join
}

# bus tracks between their outermost taps; supplies run on to the right ring
set ring_right_inner [expr {$width - $ring_inner - $ring_width / 2.0}]
set ring_right_outer [expr {$width - $ring_outer - $ring_width / 2.0}]
foreach net $bus_nets {
    set xs [lsort -real $reach($net)]
    foreach y $track($net) {
        set x1 [lindex $xs 0]
        set x2 [lindex $xs end]
        if {$net eq "vss"} { set x2 $ring_right_inner }
        if {$net eq "vdd"} { set x2 $ring_right_outer }
        hwire m4 $net $y $x1 $x2
    }
}
via via4 vdd $ring_right_outer [track_of vdd] 0.4
foreach y $vss_tracks {
    via via4 vss $ring_right_inner $y 0.4
}

# supply rings on metal5
proc ring_band {net offset} {
    global width height pin_zone ring_width
    set x1 $offset
    set x2 [expr {$width - $offset}]
    set y1 [expr {$pin_zone + $offset}]
    set y2 [expr {$height - $pin_zone - $offset}]
    set t $ring_width
    wire m5 $net $x1 $y1 $x2 [expr {$y1 + $t}]
    wire m5 $net $x1 [expr {$y2 - $t}] $x2 $y2
    wire m5 $net $x1 $y1 [expr {$x1 + $t}] $y2
    wire m5 $net [expr {$x2 - $t}] $y1 $x2 $y2
}
ring_band vdd $ring_outer
ring_band vss $ring_inner

# bias supplies: its metal4 lines up to the top rings
foreach name {vss vdd} {
    lassign $at(bias,$name) x1 y1 x2 y2
    set x [expr {($x1 + $x2) / 2.0}]
    if {$name eq "vss"} {
        set y [expr {$height - $pin_zone - $ring_inner - $ring_width / 2.0}]
    } else {
        set y [expr {$height - $pin_zone - $ring_outer - $ring_width / 2.0}]
    }
    wire m4 $name $x1 $y2 $x2 [expr {$y + 0.5}]
    via via4 $name $x $y 1.0
}

# pins: TopMetal2 pads on the edge over a via stack down to metal4
proc edge_pin {net index x side} {
    global height
    if {$side eq "bottom"} {
        set d {0.0 1.5 2.2 2.6 3.0 3.5 4.0 4.4}
    } else {
        set d [lmap depth {0.0 1.5 2.2 2.6 3.0 3.5 4.0 4.4} {expr {$height - $depth}}]
    }
    lassign $d edge via6_y m5_low via4_y m7_end via5_y m5_end m6_end
    rect m7 [expr {$x - 1.5}] $edge [expr {$x + 1.5}] $m7_end
    rect m6 [expr {$x - 1.2}] $edge [expr {$x + 1.2}] $m6_end
    square via6 $x $via6_y 1.9
    square via5 $x $via5_y 0.62
    rect m5 [expr {$x - 0.5}] $m5_low [expr {$x + 0.5}] $m5_end
    via via4 $net $x $via4_y 0.4
    port_label $net m7 [expr {$x - 1.5}] $edge [expr {$x + 1.5}] $m7_end $index
    return $via4_y
}

# supply pads over the rings, TopMetal2 down to metal5
proc supply_pad {net index x1 y1 x2 y2} {
    rect m7 $x1 $y1 $x2 $y2
    rect m6 $x1 $y1 $x2 $y2
    set xc [expr {($x1 + $x2) / 2.0}]
    set h [expr {$y2 - $y1}]
    box [on_grid [expr {$xc - 0.95}]]um [on_grid [expr {$y1 + 0.6}]]um [on_grid [expr {$xc + 0.95}]]um [on_grid [expr {$y1 + $h / 2.0}]]um
    paint via6
    box [on_grid [expr {$xc - 0.31}]]um [on_grid [expr {$y1 + $h / 2.0 + 0.8}]]um [on_grid [expr {$xc + 0.31}]]um [on_grid [expr {$y2 - 0.6}]]um
    paint via5
    port_label $net m7 $x1 $y1 $x2 $y2 $index
}

set mid [expr {$height / 2.0}]
foreach {x_outer x_inner} [list $ring_outer $ring_inner [expr {$width - $ring_outer - $ring_width}] [expr {$width - $ring_inner - $ring_width}]] {
    supply_pad vdd 1 $x_outer [expr {$mid - 16.0}] [expr {$x_outer + $ring_width}] [expr {$mid - 4.0}]
    supply_pad vss 2 $x_inner [expr {$mid + 4.0}] [expr {$x_inner + $ring_width}] [expr {$mid + 16.0}]
}

# analog pins on the top edge; each jogs under the rings to its column
set jog_high [expr {$height - $pin_zone - $ring_outer - 1.0}]
set jog_low [expr {$jog_high - 1.2}]
set pin_x(vinp) [expr {$top_column(vinp) - 12.0}]
set pin_x(vinn) [expr {$top_column(vinp) - 6.0}]
set pin_x(vrefp) [expr {$top_column(vrefn) + 5.4}]
set pin_x(vrefn) [expr {$top_column(vrefn) + 11.4}]
set jog(vinp) $jog_low
set jog(vinn) $jog_high
set jog(vrefp) $jog_high
set jog(vrefn) $jog_low
set index 3
foreach net {vinp vinn vrefp vrefn} {
    set y [edge_pin $net $index $pin_x($net) top]
    vwire m4 $net $pin_x($net) $y $jog($net)
    hwire m4 $net $jog($net) $pin_x($net) $top_column($net)
    vwire m4 $net $top_column($net) $jog($net) $top_y
    incr index
}

# digital pins on the bottom edge
foreach net {clk rst test} {
    set y [edge_pin $net $index $input_x($net) bottom]
    vwire m4 $net $input_x($net) $y $bottom_via
    incr index
}
set y [edge_pin bit $index $bit_x bottom]
vwire m4 bit $bit_x $y $bottom_via

# names of the inner nets on the bus, for the extracted netlist
foreach net $bus_nets {
    if {$net in {vdd vss rst}} { continue }
    set y [lindex $track($net) 0]
    set x [expr {[lindex [lsort -real $reach($net)] 0] + 0.2}]
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $net c m4
}

# spacing between nets on each metal
set count [llength $shapes]
set clashes 0
for {set i 0} {$i < $count} {incr i} {
    lassign [lindex $shapes $i] layer net ax1 ay1 ax2 ay2
    for {set j [expr {$i + 1}]} {$j < $count} {incr j} {
        lassign [lindex $shapes $j] other_layer other_net bx1 by1 bx2 by2
        if {$other_layer ne $layer || $other_net eq $net} { continue }
        if {$bx1 < $ax2 + $space && $ax1 < $bx2 + $space && $by1 < $ay2 + $space && $ay1 < $by2 + $space} {
            puts "clash $layer $net {$ax1 $ay1 $ax2 $ay2} $other_net {$bx1 $by1 $bx2 $by2}"
            incr clashes
        }
    }
}
if {$clashes > 0} {
    error "$clashes clashes between nets"
}

select top cell
lassign [box values] x1 y1 x2 y2
set area [expr {($x2 - $x1) * ($y2 - $y1) / 1e6}]
puts [format "vigrel size %.2f x %.2f um, area %.4f mm2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] $area]
select clear

property LEFclass BLOCK
gds write vigrel.gds
lef write vigrel.lef -hide
quit -noprompt
