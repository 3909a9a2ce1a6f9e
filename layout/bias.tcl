source [file join [file dirname [info script]] draw.tcl]

set rcore_w 1;     set rcore_l 134.18; set rcore_segments 4
set divider_w 1;   set divider_l 33
set cap_side 70

set track_pitch 0.8
set resistor_pitch 2.0
set device_gap 1.0
set cap_gap 6.6

# name type w l, then left terminal, gate and right terminal. The twelve
# n1 gates are mirrored about the row's middle, between the reference m1
# and its copy m6, with a dummy at each end; m7 stands apart after them.
set nmos_row {
    {D1 nmos 4 4 vss vss vss}
    {M8a nmos 4 4 ib1 n1 vss}
    {M9a nmos 4 4 ib2 n1 vss}
    {M2a nmos 4 4 p2 n1 nr}
    {M8b nmos 4 4 ib1 n1 vss}
    {M2b nmos 4 4 p2 n1 nr}
    {M1 nmos 4 4 n1 n1 vss}
    {M6 nmos 4 4 vss n1 st}
    {M2c nmos 4 4 nr n1 p2}
    {M8c nmos 4 4 vss n1 ib1}
    {M2d nmos 4 4 nr n1 p2}
    {M9b nmos 4 4 vss n1 ib2}
    {M8d nmos 4 4 vss n1 ib1}
    {D2 nmos 4 4 vss vss vss}
    {M7 nmos 1 1 p2 st n1}
}
set nmos_tracks {vss nr ib1 ib2 n1 p2 st}
set nmos_gates {n1 st vss}

set pmos_row {
    {D3 pmos 4 4 vdd vdd vdd}
    {M3 pmos 4 4 n1 p2 vdd}
    {M4 pmos 4 4 vdd p2 p2}
    {D4 pmos 4 4 vdd vdd vdd}
    {M5 pmos 0.5 20 vdd vss st}
}
set pmos_tracks {vdd n1 p2 st}
set pmos_gates {p2 vss vdd}

# Divider segments in series order run vdd, six to vcm, four to vcmota,
# three to vss. They lie on their side in one column, where their places
# interleave the three groups about its middle, and every other segment is
# turned over so that each joint is one track left or right of the column.
set chain {vdd da1 da2 da3 da4 da5 da6 vcm db1 db2 db3 vcmota dc1 dc2 vss}
set divider_order {0 7 1 11 2 8 3 12 9 4 13 5 10 6}
set divider_left {da1 da3 da5 db2 dc2}
set divider_right {da2 da4 da6 db1 db3 dc1}

# caps by column, vcmota row below and vcm row above, with the net of
# each bottom plate
set cap_rows {
    {C5 vss C6 vss C7 vss C8 vdd}
    {C1 vss C2 vss C3 vdd C4 vdd}
}

drc off
snap internal
units microns
load bias
box values 0 0 0 0

set hooks {}

# a generated device with its lower left corner at x y; returns its box
proc generated {name x y args} {
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    magic::gencell {*}$args
    select cell $name
    set values [select bbox]
    select clear
    return $values
}

# m2 stub from a terminal to its m3 track
proc bias_hook {net x yterm ytrack} {
    global hooks
    rect metal2 [expr {$x - 0.15}] [expr {min($yterm, $ytrack) - 0.15}] \
        [expr {$x + 0.15}] [expr {max($yterm, $ytrack) + 0.15}]
    square via2 $x $ytrack 0.4
    lappend hooks [list $net $x $ytrack]
}

# tap ring to a track through its own m2 stub
proc bias_ring_hook {net x yring ytrack} {
    square via1 $x $yring 0.4
    bias_hook $net $x $yring $ytrack
}

# a device row in its tap ring: source and drain tracks below, gate
# tracks above; returns the band's top and its track heights
proc mos_band {row type x0 y0 sdnets gatenets} {
    global device_gap track_pitch
    set margin [expr {$type eq "pmos" ? 2.3 : 0.5}]
    set tracks {}
    set y [expr {$y0 + $margin + 0.9}]
    foreach net $sdnets {
        dict set tracks sd_$net $y
        set y [expr {$y + $track_pitch}]
    }
    set diff_bottom [expr {$y + 0.6}]
    set wmax 0
    foreach device $row { set wmax [expr {max($wmax, [lindex $device 2])}] }
    set y [expr {$diff_bottom + $wmax + 1.4}]
    foreach net $gatenets {
        dict set tracks gate_$net $y
        set y [expr {$y + $track_pitch}]
    }
    set y_top [expr {$y - $track_pitch + 0.9 + $margin}]

    # Only the top gate contact is drawn, because the source and drain stubs
    # run down past the place of the bottom one. The generator puts that
    # contact's outer edge 0.37 um above the diffusion.
    set x [expr {$x0 + $margin + 1.8}]
    foreach device $row {
        lassign $device name type w l left gate right
        lassign [generated $name $x $diff_bottom sg13g2::sg13_lv_$type $name w $w l $l nf 1 botc 0] bx1 by1 bx2 by2
        set xc [expr {($bx1 + $bx2) / 2.0}]
        set yc [expr {$by2 - 0.37 - $w / 2.0}]
        set side [expr {$l / 2.0 + 0.19}]
        bias_hook $left [expr {$xc - $side}] $yc [dict get $tracks sd_$left]
        bias_hook $right [expr {$xc + $side}] $yc [dict get $tracks sd_$right]
        bias_hook $gate $xc [expr {$yc + $w / 2.0 + 0.22}] [dict get $tracks gate_$gate]
        set x [expr {$bx2 + $device_gap}]
    }
    set x1 $x0
    set x2 [expr {$x - $device_gap + 0.8 + $margin}]

    ring psd psc $x1 $y0 $x2 $y_top
    if {$type eq "pmos"} {
        ring nsd nsc [expr {$x1 + 1.8}] [expr {$y0 + 1.8}] [expr {$x2 - 1.8}] [expr {$y_top - 1.8}]
        rect nwell [expr {$x1 + 1.4}] [expr {$y0 + 1.4}] [expr {$x2 - 1.4}] [expr {$y_top - 1.4}]
        bias_ring_hook vdd [expr {$x1 + 2.05}] [expr {$y0 + 2.05}] [dict get $tracks sd_vdd]
        bias_ring_hook vss [expr {$x1 + 1.0}] [expr {$y_top - 0.25}] [dict get $tracks gate_vss]
    } else {
        bias_ring_hook vss [expr {$x1 + 1.0}] [expr {$y0 + 0.25}] [dict get $tracks sd_vss]
        bias_ring_hook vss [expr {$x1 + 1.0}] [expr {$y_top - 0.25}] [dict get $tracks gate_vss]
    }
    return [list $x2 $y_top $tracks]
}

# vertical rppd segments left to right from x, bottoms on y; returns the
# centre and the head heights of each
proc resistor_row {prefix count w l x y} {
    global resistor_pitch
    set segments {}
    for {set i 0} {$i < $count} {incr i} {
        set name ${prefix}_$i
        lassign [generated $name $x $y sg13g2::rppd $name w $w l $l bar 0 guard 0] x1 y1 x2 y2
        lappend segments [list [expr {($x1 + $x2) / 2.0}] [expr {$y1 + 0.19}] [expr {$y2 - 0.19}]]
        set x [expr {$x + $resistor_pitch}]
    }
    return $segments
}

# caps first, so that the strip sits on the array's top edge
set pitch [expr {$cap_side + 1.2 + $cap_gap}]
set row_index 0
foreach row $cap_rows {
    set column 0
    foreach {name bottom} $row {
        set x [expr {$column * $pitch}]
        set y [expr {$row_index * $pitch}]
        # the generator stops at 30 um unless its limits are raised
        lassign [generated $name $x $y sg13g2::cap_cmim $name w $cap_side l $cap_side wmax $cap_side lmax $cap_side] x1 y1 x2 y2
        set cap($name) [list $x1 $y1 $x2 $y2 $bottom $column $row_index]
        incr column
    }
    incr row_index
}
set array_height [expr {2 * $pitch - $cap_gap}]

# supply lines in the first and third gap, vss left and vdd right
proc gap_left {index} {
    global pitch cap_gap
    return [expr {$index * $pitch - $cap_gap}]
}
foreach index {1 3} {
    set line(vss,$index) [expr {[gap_left $index] + 1.8}]
    set line(vdd,$index) [expr {[gap_left $index] + 4.8}]
}
set vcmota_riser [expr {[gap_left 2] + 1.8}]
set vcm_riser [expr {[gap_left 2] + 4.8}]

# device strip
set strip [expr {$array_height + 3.0}]
set channel {n1 p2 st}
set channel_x {}
set x 0.8
foreach net $channel {
    dict set channel_x $net $x
    set x [expr {$x + 1.2}]
}
set rows_x [expr {$x + 1.0}]

lassign [mos_band $nmos_row nmos $rows_x $strip $nmos_tracks $nmos_gates] nmos_right nmos_top nmos_y
lassign [mos_band $pmos_row pmos $rows_x [expr {$nmos_top + 1.0}] $pmos_tracks $pmos_gates] pmos_right pmos_top pmos_y

# constant-gm resistor: one serpentine, both ends at its foot on the
# nmos row's tracks
set rcore_x [expr {$nmos_right + 2.0}]
set rcore_foot [expr {[dict get $nmos_y sd_nr] + 0.8}]
set rcore [resistor_row rcore $rcore_segments $rcore_w [expr {double($rcore_l) / $rcore_segments}] $rcore_x $rcore_foot]
for {set i 0} {$i < $rcore_segments - 1} {incr i} {
    lassign [lindex $rcore $i] xa bottom top
    set xb [lindex $rcore [expr {$i + 1}] 0]
    set y [expr {$i % 2 == 0 ? $top : $bottom}]
    rect metal2 [expr {$xa - 0.43}] [expr {$y - 0.2}] [expr {$xb + 0.43}] [expr {$y + 0.2}]
}
lassign [lindex $rcore 0] x bottom
bias_hook nr $x $bottom [dict get $nmos_y sd_nr]
lassign [lindex $rcore end] x bottom
bias_hook vss $x $bottom [dict get $nmos_y sd_vss]
set rcore_top [lindex $rcore 0 2]

# divider column: each segment's ends on m2 stubs, left to the m3 track
# of its joint or on to the vcm and vcmota risers, right to its track or
# on to the gap's supply lines
set divider_x [expr {$vcm_riser + 2.0 + [llength $divider_left] * $track_pitch + 1.0}]
set x [expr {$vcm_riser + 2.0}]
foreach net $divider_left {
    dict set divider_track $net $x
    set x [expr {$x + $track_pitch}]
}
set x [expr {$divider_x + $divider_l + 0.86 + 1.0}]
foreach net $divider_right {
    dict set divider_track $net $x
    set x [expr {$x + $track_pitch}]
}
dict set divider_track vcm $vcm_riser
dict set divider_track vcmota $vcmota_riser
dict set divider_track vdd $line(vdd,3)
dict set divider_track vss $line(vss,3)

proc divider_stub {net x y} {
    global divider_track divider_span
    set xt [dict get $divider_track $net]
    rect metal2 [expr {min($x, $xt) - 0.15}] [expr {$y - 0.15}] [expr {max($x, $xt) + 0.15}] [expr {$y + 0.15}]
    square via2 $xt $y 0.4
    if {$net in {vcm vcmota}} {
        square via3 $xt $y 0.4
        square via4 $xt $y 0.6
    } elseif {$net in {vdd vss}} {
        rect via3 [expr {$xt - 0.6}] [expr {$y - 0.2}] [expr {$xt + 0.6}] [expr {$y + 0.2}]
        rect metal3 [expr {$xt - 0.7}] [expr {$y - 0.2}] [expr {$xt + 0.7}] [expr {$y + 0.2}]
    } else {
        dict lappend divider_span $net $y
    }
}

set y [expr {$strip + 1.0}]
foreach place $divider_order {
    set name divider_$place
    box values [on_grid $divider_x] [on_grid $y] [on_grid $divider_x] [on_grid $y]
    magic::gencell sg13g2::rppd $name w $divider_w l $divider_l bar 0 guard 0
    select cell $name
    rotate 90
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set yc [expr {($y1 + $y2) / 2.0}]
    set a [lindex $chain $place]
    set b [lindex $chain [expr {$place + 1}]]
    if {$place % 2 == 1} { lassign [list $b $a] a b }
    divider_stub $b [expr {$x1 + 0.19}] $yc
    divider_stub $a [expr {$x2 - 0.19}] $yc
    set y [expr {$y + $resistor_pitch}]
}
dict for {net ys} $divider_span {
    set x [dict get $divider_track $net]
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$ys] + 0.2}]
}
set divider_top_y $y

set top [expr {max($pmos_top, $rcore_top, $divider_top_y) + 1.0}]
set bus(vcm) [expr {$top - 1.2}]
set bus(vcmota) [expr {$top - 3.6}]

# m3 tracks, each across its own hooks and on to its line, strap or pin
set reach {}
foreach h $hooks {
    lassign $h net x y
    set key [list $net $y]
    if {![dict exists $reach $key]} { dict set reach $key [list $x $x] }
    lassign [dict get $reach $key] a b
    dict set reach $key [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}
dict for {key span} $reach {
    lassign $key net y
    lassign $span a b
    if {[dict exists $channel_x $net]} {
        set a [dict get $channel_x $net]
        square via3 $a $y 0.4
        lappend strap($net) $y
    }
    if {$net in {ib1 ib2}} {
        set a 0
        set pin($net) $y
    }
    if {$net in {vss vdd}} {
        set x $line($net,1)
        set a [expr {min($a, $x)}]
        set b [expr {max($b, $x)}]
        rect via3 [expr {$x - 0.6}] [expr {$y - 0.2}] [expr {$x + 0.6}] [expr {$y + 0.2}]
    }
    rect metal3 [expr {$a - 0.2}] [expr {$y - 0.2}] [expr {$b + 0.2}] [expr {$y + 0.2}]
}

# channel straps between the two device rows
foreach net $channel {
    set x [dict get $channel_x $net]
    set ys $strap($net)
    rect metal4 [expr {$x - 0.3}] [expr {[tcl::mathfunc::min {*}$ys] - 0.3}] \
        [expr {$x + 0.3}] [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
}

# supply lines from edge to edge
foreach key [array names line] {
    set x $line($key)
    rect metal4 [expr {$x - 1.0}] 0 [expr {$x + 1.0}] $top
}

# the two gaps' lines joined on m3 between the cap rows
foreach net {vss vdd} offset {1.8 4.8} {
    set y [expr {$cap_side + 1.2 + $offset}]
    rect metal3 [expr {$line($net,1) - 1.0}] [expr {$y - 1.0}] [expr {$line($net,3) + 1.0}] [expr {$y + 1.0}]
    foreach index {1 3} {
        set x $line($net,$index)
        rect via3 [expr {$x - 0.8}] [expr {$y - 0.8}] [expr {$x + 0.8}] [expr {$y + 0.8}]
    }
}

# cap plates: top plates joined on TopMetal1 across every gap of their row,
# bottom plates on m5 tabs to the supply lines
proc cap_tab {x1 x2 y net x} {
    rect metal5 $x1 [expr {$y - 4.0}] $x2 [expr {$y + 4.0}]
    rect via4 [expr {$x - 0.7}] [expr {$y - 3.6}] [expr {$x + 0.7}] [expr {$y + 3.6}]
}
foreach name [array names cap] {
    lassign $cap($name) x1 y1 x2 y2 bottom column row_index
    set yc [expr {($y1 + $y2) / 2.0}]
    if {$column < 3} {
        rect metal6 [expr {$x2 - 3.0}] [expr {$yc - 5.0}] [expr {$x2 + $cap_gap + 3.0}] [expr {$yc + 5.0}]
    }
    if {$column in {0 2}} {
        set gap [expr {$column + 1}]
        set x $line($bottom,$gap)
        cap_tab [expr {$x2 - 1.0}] [expr {$x + 1.0}] [expr {$yc + 15.0}] $bottom $x
    } else {
        set gap $column
        set x $line($bottom,$gap)
        cap_tab [expr {$x - 1.0}] [expr {$x1 + 1.0}] [expr {$yc - 15.0}] $bottom $x
    }
}

# vcm and vcmota rise in the second gap on m5 from their row's join to
# buses over the device rows, which run to the pins on the left edge
set row_centre(vcmota) [expr {$cap_side / 2.0 + 0.6}]
set row_centre(vcm) [expr {$pitch + $cap_side / 2.0 + 0.6}]
foreach net {vcmota vcm} {
    set x [set ${net}_riser]
    set y $row_centre($net)
    rect via5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    rect metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$bus($net) + 0.75}]
    rect metal5 0 [expr {$bus($net) - 0.75}] [expr {$x + 1.0}] [expr {$bus($net) + 0.75}]
}

# ports
set index 1
foreach net {vdd vss} {
    set x $line($net,1)
    port_label $net metal4 [expr {$x - 1.0}] [expr {$top - 1.0}] [expr {$x + 1.0}] $top $index
    incr index
}
foreach net {ib1 ib2} {
    port_label $net metal3 0 [expr {$pin($net) - 0.2}] 0.4 [expr {$pin($net) + 0.2}] $index
    incr index
}
foreach net {vcm vcmota} {
    port_label $net metal5 0 [expr {$bus($net) - 0.75}] 1.0 [expr {$bus($net) + 0.75}] $index
    incr index
}

select top cell
lassign [select bbox] x1 y1 x2 y2
puts [format "bias area %.1f x %.1f um = %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]
gds write bias.gds
add_extblock bias.gds
quit -noprompt
