set track_pitch 0.8
set track_width 0.4
set device_pitch 2.8
set device_gap 0.6

# name w l, then the nets of the left terminal, gate and right terminal.
# Both rows are mirrored about x = 0 (M1, and between M6 and M7), with
# each drain of a pair on its outer side.
set nmos_row {}
lappend nmos_row {M25 1 0.13 y rst vss}       ;# latch gates, minimum
lappend nmos_row {M23 1 0.13 y yb y_s}
lappend nmos_row {M24 1 0.13 y_s da vss}
lappend nmos_row {M17 0.5 0.13 da sa vss}     ;# drives one latch gate
lappend nmos_row {M13 1 0.13 sa oa vss}       ;# low threshold, ignores the common droop
lappend nmos_row {M4 2 0.2 oa ob xa}          ;# offset divided by the pair's gain
lappend nmos_row {M2 8 1 xa inp tail}         ;# 8 um2, offset against kickback
lappend nmos_row {M1 4 0.13 tail strobe vss}  ;# pulls the pair source low fast
lappend nmos_row {M3 8 1 tail inn xb}
lappend nmos_row {M5 2 0.2 xb oa ob}
lappend nmos_row {M15 1 0.13 vss ob sb}
lappend nmos_row {M19 0.5 0.13 vss sb db}
lappend nmos_row {M29 1 0.13 vss db yb_s}
lappend nmos_row {M28 1 0.13 yb_s y yb}

set pmos_row {}
lappend pmos_row {M22 1 0.13 y rst y_t}       ;# latch gates, minimum
lappend pmos_row {M20 1 0.13 y_t da vdd}
lappend pmos_row {M21 1 0.13 vdd yb y_t}
lappend pmos_row {M16 1 0.13 da sa vdd}       ;# drives one latch gate
lappend pmos_row {M12 0.3 0.5 sa oa vdd}      ;# weak, keeps the threshold low
lappend pmos_row {M10 1 0.13 xa strobe vdd}   ;# precharge within half a clock
lappend pmos_row {M8 1 0.13 oa strobe vdd}
lappend pmos_row {M6 2 0.2 vdd ob oa}         ;# matches the nmos latch pair
lappend pmos_row {M7 2 0.2 ob oa vdd}
lappend pmos_row {M9 1 0.13 vdd strobe ob}
lappend pmos_row {M11 1 0.13 vdd strobe xb}
lappend pmos_row {M14 0.3 0.5 vdd ob sb}
lappend pmos_row {M18 1 0.13 vdd sb db}
lappend pmos_row {M26 1 0.13 vdd db yb}
lappend pmos_row {M27 1 0.13 yb y vdd}

# Tracks bottom to top, all above the input pair. Nets of the two halves
# share a track (xa left, xb right), and oa and ob swap tracks at the axis,
# so every riser of one half has its mirror of the same length and both
# latch outputs see the same neighbours. An offset of 1 to 5 mV was seen
# while one latch output had 0.13 fF more to the strobe than the other.
set tracks {strobe tail xab inner middle_b middle_a outer sab dab yab y yb y_t rst}
set track_base 9.8
set shared {xa xab xb xab sa sab sb sab da dab db dab y_s yab yb_s yab}
set left_ports {strobe rst}
set right_ports {y yb}

source [file join [file dirname [info script]] draw.tcl]

proc track {net x} {
    global shared
    if {$net eq "oa"} { return [expr {$x < 0 ? "outer" : "inner"}] }
    if {$net eq "ob"} { return [expr {$x > 0 ? "outer" : "inner"}] }
    if {[dict exists $shared $net]} { return [dict get $shared $net] }
    return $net
}

proc track_y {name} {
    global tracks track_pitch track_base
    return [expr {$track_base + [lsearch $tracks $name] * $track_pitch}]
}

proc half_width {l} { return [expr {$l / 2.0 + 0.85}] }

# device centres of a row, shifted so that the row's axis falls on x = 0
proc centres {row axis} {
    global device_pitch device_gap
    set x 0
    set xs {}
    set previous {}
    foreach device $row {
        set l [lindex $device 2]
        if {$previous ne ""} {
            set x [expr {$x + max($device_pitch, [half_width $previous] + [half_width $l] + $device_gap)}]
        }
        lappend xs $x
        set previous $l
    }
    set shift [expr {([lindex $xs [lindex $axis 0]] + [lindex $xs [lindex $axis 1]]) / 2.0}]
    set result {}
    foreach x $xs { lappend result [expr {$x - $shift}] }
    return $result
}

# m2 from a source or drain strip to its via2 at x + side; full via
# height beyond the strip, or a long device leaves a notch beside the via
proc flag {x y l side} {
    set inner [expr {$x + ($l / 2.0 + 0.09) * $side}]
    set outer [expr {$x + ($l / 2.0 + 0.29) * $side}]
    set xr [expr {$x + $side}]
    rect m2 [expr {min($inner, $xr)}] [expr {$y - 0.15}] [expr {max($inner, $xr)}] [expr {$y + 0.15}]
    rect m2 [expr {min($outer, $xr - 0.2)}] [expr {$y - 0.2}] [expr {max($outer, $xr + 0.2)}] [expr {$y + 0.2}]
    square via2 $xr $y 0.4
}

# Below 1 um of width the generator's gate contact and vias come within
# M1.b and M2.b of the source and drain, so those devices are drawn
# without them or a ring: Metal1 flags to stacked vias at x + side, and
# the gate out to its own contact at y + dir beyond the device.
proc narrow {type w l} {
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l $l nf 1 \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
}

proc narrow_flag {x y l side} {
    set xr [expr {$x + $side}]
    set inner [expr {$x + ($l / 2.0 + 0.1) * $side}]
    rect m1 [expr {min($inner, $xr)}] [expr {$y - 0.15}] [expr {max($inner, $xr)}] [expr {$y + 0.15}]
    square via1 $xr $y 0.4
    square via2 $xr $y 0.4
}

# returns the centre of the gate pad
proc narrow_gate {x y w l dir} {
    set half [expr {max($l, 0.3) / 2.0}]
    set near [expr {$y + ($w / 2.0 + 0.1) * $dir}]
    set far [expr {$y + ($w / 2.0 + 0.7) * $dir}]
    set yc [expr {$y + ($w / 2.0 + 0.55) * $dir}]
    rect poly [expr {$x - $half}] [expr {min($near, $far)}] [expr {$x + $half}] [expr {max($near, $far)}]
    rect polycont [expr {$x - 0.08}] [expr {$yc - 0.08}] [expr {$x + 0.08}] [expr {$yc + 0.08}]
    square m1 $x $yc 0.4
    square via1 $x $yc 0.4
    return $yc
}

drc off
snap internal
load comparator
box 0 0 0 0

set nmos_x [centres $nmos_row {7 7}]
set pmos_x [centres $pmos_row {7 8}]
set left [expr {min([lindex $nmos_x 0], [lindex $pmos_x 0]) - 1.6}]
set right [expr {max([lindex $nmos_x end], [lindex $pmos_x end]) + 1.6}]
set pmos_bottom [expr {$track_base + [llength $tracks] * $track_pitch}]
set pmos_top [expr {$pmos_bottom + 3.48}]

# reach of each net's piece of a track
proc reach {net x} {
    global span
    set key [list $net [track $net $x]]
    if {![info exists span($key)]} {
        set span($key) [list $x $x]
    }
    lassign $span($key) a b
    set span($key) [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
}

# nmos: ring bottoms on y = 0; m3 risers up to the tracks, vss down to the strip
foreach device $nmos_row x $nmos_x {
    lassign $device name w l left_net gate right_net
    set y [expr {$w / 2.0 + 0.74}]
    if {$w < 1} {
        place [narrow nmos $w $l] $name $x $y
    } else {
        place [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l $l nf 1 guard 1] $name $x $y
    }
    foreach net [list $left_net $right_net] side {-1 1} {
        set xr [expr {$x + $side}]
        if {$w < 1} { narrow_flag $x $y $l $side } else { flag $x $y $l $side }
        if {$net eq "vss"} {
            rect m3 [expr {$xr - 0.2}] 0 [expr {$xr + 0.2}] [expr {$y + 0.2}]
            rect via2 [expr {$xr - 0.2}] 0 [expr {$xr + 0.2}] 0.4
            rect via1 [expr {$xr - 0.2}] 0 [expr {$xr + 0.2}] 0.4
        } else {
            set yt [track_y [track $net $xr]]
            rect m3 [expr {$xr - 0.2}] [expr {min($y - 0.2, $yt)}] [expr {$xr + 0.2}] [expr {max($y + 0.2, $yt + 0.4)}]
            rect via3 [expr {$xr - 0.2}] $yt [expr {$xr + 0.2}] [expr {$yt + 0.4}]
            reach $net $xr
        }
    }
    if {$w < 1} {
        set pad [expr {[narrow_gate $x $y $w $l 1] - 0.2}]
    } else {
        set pad [expr {$y + $w / 2.0 + 0.1}]
        rect m2 [expr {$x - 0.2}] [expr {$y - $w / 2.0 - 0.5}] [expr {$x + 0.2}] [expr {$y - $w / 2.0 - 0.1}]
    }
    rect m2 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.4}]
    rect via2 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.4}]
    if {$gate in {inp inn}} {
        rect via3 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.4}]
        rect via4 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.4}]
        rect m5 [expr {$x - 0.2}] 0 [expr {$x + 0.2}] [expr {$pad + 0.4}]
        set input_x($gate) $x
        continue
    }
    set yt [track_y [track $gate $x]]
    rect m3 [expr {$x - 0.2}] [expr {min($pad, $yt)}] [expr {$x + 0.2}] [expr {max($pad, $yt) + 0.4}]
    rect via3 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] [expr {$yt + 0.4}]
    reach $gate $x
}

# pmos: ring tops on one line; m5 risers down to the tracks, vdd up to the
# strip on m3, so no pmos riser can meet an nmos one
foreach device $pmos_row x $pmos_x {
    lassign $device name w l left_net gate right_net
    set y [expr {$pmos_top - $w / 2.0 - 0.74}]
    if {$w < 1} {
        place [narrow pmos $w $l] $name $x $y
    } else {
        place [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l $l nf 1 guard 1] $name $x $y
    }
    foreach net [list $left_net $right_net] side {-1 1} {
        set xr [expr {$x + $side}]
        if {$w < 1} { narrow_flag $x $y $l $side } else { flag $x $y $l $side }
        if {$net eq "vdd"} {
            rect m3 [expr {$xr - 0.2}] [expr {$y - 0.2}] [expr {$xr + 0.2}] $pmos_top
            rect via2 [expr {$xr - 0.2}] [expr {$pmos_top - 0.4}] [expr {$xr + 0.2}] $pmos_top
            rect via1 [expr {$xr - 0.2}] [expr {$pmos_top - 0.4}] [expr {$xr + 0.2}] $pmos_top
        } else {
            square via3 $xr $y 0.4
            square via4 $xr $y 0.4
            set yt [track_y [track $net $xr]]
            rect m5 [expr {$xr - 0.2}] $yt [expr {$xr + 0.2}] [expr {$y + 0.2}]
            rect via4 [expr {$xr - 0.2}] $yt [expr {$xr + 0.2}] [expr {$yt + 0.4}]
            reach $net $xr
        }
    }
    if {$w < 1} {
        set pad [expr {[narrow_gate $x $y $w $l -1] - 0.2}]
    } else {
        set pad [expr {$y - $w / 2.0 - 0.5}]
        rect m2 [expr {$x - 0.2}] [expr {$y + $w / 2.0 + 0.1}] [expr {$x + 0.2}] [expr {$y + $w / 2.0 + 0.5}]
    }
    rect m2 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.4}]
    foreach via {via2 via3 via4} {
        rect $via [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.4}]
    }
    set yt [track_y [track $gate $x]]
    rect m5 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] [expr {$pad + 0.4}]
    rect via4 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] [expr {$yt + 0.4}]
    reach $gate $x
}

# one n-well over the pmos row, supply strips over the ring edges
rect nwell [expr {$left + 0.3}] [expr {$pmos_bottom - 0.31}] [expr {$right - 0.3}] [expr {$pmos_top + 0.31}]
rect m1 $left 0 $right 0.2
rect m1 $left [expr {$pmos_top - 0.2}] $right $pmos_top

# oa and ob swap tracks at the axis through a middle track each. The drain
# risers of M6 and M7 both run down to the lower middle track, so that
# each crosses the other output's middle piece once.
set outer [track_y outer]
set upper [track_y middle_a]
set lower [track_y middle_b]
rect m4 -0.65 $upper 1.65 [expr {$upper + $track_width}]
rect m4 -1.65 $lower 0.65 [expr {$lower + $track_width}]
foreach x {-0.4 0.4} {
    rect m5 [expr {$x - 0.2}] $lower [expr {$x + 0.2}] $outer
}
square via4 -0.4 [expr {$upper + 0.2}] 0.4
square via4 0.4 [expr {$lower + 0.2}] 0.4
square via4 -1.4 [expr {$lower + 0.2}] 0.4
square via4 1.4 [expr {$upper + 0.2}] 0.4

# the inner pieces run on to the axis like the outer ones, so that the
# two middle pieces see the shields through gaps of the same width
reach ob -0.4
reach oa 0.4

# Supply shields over and under the four tracks at the axis, in the gaps of
# xab and sab. Without them the lower middle track (ob) saw 0.036 fF more
# of the strobe than the upper one (oa), worth 0.4 mV of offset.
set below [track_y xab]
set above [track_y sab]
rect m4 -3.2 $below 3.2 [expr {$below + $track_width}]
rect m4 -3.2 $above 3.2 [expr {$above + $track_width}]
rect m3 0.8 2.0 1.2 [expr {$below + 0.4}]
square via3 1.0 [expr {$below + 0.2}] 0.4
foreach vdd_x [list [expr {[lindex $pmos_x 7] - 1.0}] [expr {[lindex $pmos_x 8] + 1.0}]] {
    rect m3 [expr {$vdd_x - 0.2}] $above [expr {$vdd_x + 0.2}] [expr {$pmos_top - 1.74}]
    square via3 $vdd_x [expr {$above + 0.2}] 0.4
}

# tracks out to the ports; strobe runs across the whole cell, or its port
# end would pass oa's risers and not ob's
foreach net $left_ports {
    set key [list $net $net]
    set span($key) [list [expr {$left + 0.25}] [lindex $span($key) 1]]
}
set span([list strobe strobe]) [list [expr {$left + 0.25}] [expr {$right - 0.25}]]
foreach net $right_ports {
    set key [list $net $net]
    set span($key) [list [lindex $span($key) 0] [expr {$right - 0.25}]]
}
foreach key [array names span] {
    lassign $key net name
    lassign $span($key) a b
    set y [track_y $name]
    rect m4 [expr {$a - 0.25}] $y [expr {$b + 0.25}] [expr {$y + $track_width}]
}

# ports
set index 1
foreach net {inp inn strobe rst y yb vdd vss} {
    if {$net eq "vdd"} {
        box ${left}um [expr {$pmos_top - 0.2}]um [expr {$left + 0.5}]um ${pmos_top}um
        label vdd c metal1
    } elseif {$net eq "vss"} {
        box ${left}um 0um [expr {$left + 0.5}]um 0.2um
        label vss c metal1
    } elseif {$net in {inp inn}} {
        set x $input_x($net)
        box [expr {$x - 0.2}]um 0um [expr {$x + 0.2}]um 0.4um
        label $net c metal5
    } else {
        set y [track_y $net]
        if {$net in $left_ports} { set x $left } else { set x [expr {$right - 0.5}] }
        box ${x}um ${y}um [expr {$x + 0.5}]um [expr {$y + $track_width}]um
        label $net c metal4
    }
    port make $index
    incr index
}

select top cell
units microns
lassign [box size] width height
puts [format "comparator %.2f x %.2f um, area %.0f um2" $width $height [expr {$width * $height}]]
gds write comparator.gds
quit -noprompt
