source [file join [file dirname [info script]] draw.tcl]

set track_pitch 0.8
set device_pitch 2.8
set group_gap 1.2
set column_gap 2.0

# Gates in signal order, each a list of devices: name, type, w, then the
# nets of the left terminal, gate and right terminal. Every length is
# 0.13 um. The delay columns sit between the gate that drives them and the
# gate that they feed.
set plan {
    {gate clock
        {M1 p 1 clkb clk vdd}
        {M2 n 0.5 clkb clk vss}}
    {gate reset_latch
        {M3 p 1 holdb_t hold vdd}
        {M4 p 1 holdb_t clkb vdd}
        {M5 p 1 holdb rst holdb_t}
        {M9 p 1 hold holdb vdd}
        {M8 n 0.5 holdb rst vss}
        {M6 n 0.5 holdb clkb holdb_s}
        {M7 n 0.5 holdb_s hold vss}
        {M10 n 0.5 hold holdb vss}}
    {gate mask_latch
        {M11 p 1 maskb_t mask vdd}
        {M12 p 1 maskb_t delayed1 vdd}
        {M13 p 1 maskb hold maskb_t}
        {M17 p 1 mask maskb vdd}
        {M16 n 0.5 maskb hold vss}
        {M14 n 0.5 maskb delayed1 maskb_s}
        {M15 n 0.5 maskb_s mask vss}
        {M18 n 0.5 mask maskb vss}}
    {gate requests
        {M19 p 1.5 request2_s clk vdd}
        {M20 p 1.5 request2 hold request2_s}
        {M23 p 1 request1 request2 vdd}
        {M21 n 0.5 request2 clk vss}
        {M22 n 0.5 request2 hold vss}
        {M24 n 0.5 request1 request2 vss}}
    {gate nor1
        {M25 p 1.5 nor1_s request2 vdd}
        {M26 p 1.5 nor1 delayed2 nor1_s}
        {M27 n 0.5 nor1 request2 vss}
        {M28 n 0.5 nor1 delayed2 vss}}
    {delay R1 19.25 nor1 gap1 C1}
    {gate phase1
        {M33 p 2 phase1b gap1 vdd}
        {M35 p 2 phase1 phase1b vdd}
        {M37 p 4 p1 phase1b vdd}
        {M39 p 4 p1b phase1 vdd}
        {M34 n 1 phase1b gap1 vss}
        {M36 n 1 phase1 phase1b vss}
        {M38 n 2 p1 phase1b vss}
        {M40 n 2 p1b phase1 vss}}
    {delay R2 9 phase1 delay1 C2}
    {gate delayed1
        {M41 p 2 delayed1b delay1 vdd}
        {M43 p 2 delayed1 delayed1b vdd}
        {M45 p 4 p1d delayed1b vdd}
        {M47 p 4 p1db delayed1 vdd}
        {M42 n 1 delayed1b delay1 vss}
        {M44 n 1 delayed1 delayed1b vss}
        {M46 n 2 p1d delayed1b vss}
        {M48 n 2 p1db delayed1 vss}}
    {gate nor2
        {M29 p 1.5 nor2_s request1 vdd}
        {M30 p 1.5 nor2 delayed1 nor2_s}
        {M31 n 0.5 nor2 request1 vss}
        {M32 n 0.5 nor2 delayed1 vss}}
    {delay R3 19.25 nor2 gap2 C3}
    {gate phase2
        {M49 p 2 phase2b gap2 vdd}
        {M51 p 2 phase2 phase2b vdd}
        {M53 p 4 p2 phase2b vdd}
        {M55 p 4 p2b phase2 vdd}
        {M50 n 1 phase2b gap2 vss}
        {M52 n 1 phase2 phase2b vss}
        {M54 n 2 p2 phase2b vss}
        {M56 n 2 p2b phase2 vss}}
    {delay R4 9 phase2 delay2 C4}
    {gate delayed2
        {M57 p 2 delayed2b delay2 vdd}
        {M59 p 2 delayed2 delayed2b vdd}
        {M61 p 4 p2d delayed2b vdd}
        {M63 p 4 p2db delayed2 vdd}
        {M58 n 1 delayed2b delay2 vss}
        {M60 n 1 delayed2 delayed2b vss}
        {M62 n 2 p2d delayed2b vss}
        {M64 n 2 p2db delayed2 vss}}
    {gate strobe
        {M65 p 3 strobe_s phase1b vdd}
        {M66 p 3 strobe mask strobe_s}
        {M67 n 1 strobe phase1b vss}
        {M68 n 1 strobe mask vss}}
    {gate test
        {M69 p 1 testb test vdd}
        {M71 p 4 sin_s delayed1b vdd}
        {M72 p 4 sin test sin_s}
        {M75 p 2 sinb delayed1 vdd}
        {M76 p 2 sinb testb vdd}
        {M79 p 4 scm_s delayed1b vdd}
        {M80 p 4 scm testb scm_s}
        {M83 p 2 scmb delayed1 vdd}
        {M84 p 2 scmb test vdd}
        {M70 n 0.5 testb test vss}
        {M73 n 1 sin delayed1b vss}
        {M74 n 1 sin test vss}
        {M77 n 2 sinb testb sinb_s}
        {M78 n 2 sinb_s delayed1 vss}
        {M81 n 1 scm delayed1b vss}
        {M82 n 1 scm testb vss}
        {M85 n 2 scmb test scmb_s}
        {M86 n 2 scmb_s delayed1 vss}}
    {gate steering
        {M87 p 1 yb y vdd}
        {M89 p 6 dp_s delayed2b vdd}
        {M90 p 6 dp yb dp_s}
        {M93 p 3 dpb delayed2 vdd}
        {M94 p 3 dpb y vdd}
        {M97 p 6 dn_s delayed2b vdd}
        {M98 p 6 dn y dn_s}
        {M101 p 3 dnb delayed2 vdd}
        {M102 p 3 dnb yb vdd}
        {M88 n 0.5 yb y vss}
        {M91 n 1.5 dp delayed2b vss}
        {M92 n 1.5 dp yb vss}
        {M95 n 3 dpb y dpb_s}
        {M96 n 3 dpb_s delayed2 vss}
        {M99 n 1.5 dn delayed2b vss}
        {M100 n 1.5 dn y vss}
        {M103 n 3 dnb yb dnb_s}
        {M104 n 3 dnb_s delayed2 vss}}
}

set left_ports {clk rst test}
set right_ports {y}
set top_ports {p1 p1b p1d p1db p2 p2b p2d p2db sin sinb scm scmb dp dpb dn dnb strobe}

set sections 4
set section_pitch 1.2
set cap_side 8

# m2 from a source or drain strip to its via2 at x + side; full via
# height beyond the strip, or the generator's m2 falls below M2.d
proc flag {x y side} {
    set inner [expr {$x + 0.155 * $side}]
    set outer [expr {$x + 0.355 * $side}]
    set xr [expr {$x + $side}]
    rect metal2 [expr {min($inner, $xr)}] [expr {$y - 0.15}] [expr {max($inner, $xr)}] [expr {$y + 0.15}]
    rect metal2 [expr {min($outer, $xr - 0.2)}] [expr {$y - 0.2}] [expr {max($outer, $xr + 0.2)}] [expr {$y + 0.2}]
    square via2 $xr $y 0.4
}

# Below 1 um of width the generator's gate contact and vias come within
# M1.b and M2.b of the source and drain, so those devices are drawn
# without them or a ring, with metal1 flags and the gate taken out to its
# own contact beyond the device.
proc narrow {type w} {
    return [magic::gencell_makecell sg13g2::sg13_lv_$type w $w l 0.13 nf 1 \
        guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]
}

proc narrow_flag {x y side} {
    set xr [expr {$x + $side}]
    set inner [expr {$x + 0.165 * $side}]
    rect metal1 [expr {min($inner, $xr)}] [expr {$y - 0.15}] [expr {max($inner, $xr)}] [expr {$y + 0.15}]
    square via1 $xr $y 0.4
    square via2 $xr $y 0.4
}

# returns the centre of the gate pad
proc narrow_gate {x y w dir} {
    set near [expr {$y + ($w / 2.0 + 0.1) * $dir}]
    set far [expr {$y + ($w / 2.0 + 0.7) * $dir}]
    set yc [expr {$y + ($w / 2.0 + 0.55) * $dir}]
    rect poly [expr {$x - 0.15}] [expr {min($near, $far)}] [expr {$x + 0.15}] [expr {max($near, $far)}]
    square polycont $x $yc 0.16
    square metal1 $x $yc 0.4
    square via1 $x $yc 0.4
    return $yc
}

# x plan: the devices of a gate side by side in their own rows, both rows
# of a gate starting together
set x 2.0
set devices {}
set columns {}
foreach item $plan {
    if {[lindex $item 0] eq "gate"} {
        set next(n) $x
        set next(p) $x
        foreach device [lrange $item 2 end] {
            set type [lindex $device 1]
            lappend devices [concat $device $next($type)]
            set next($type) [expr {$next($type) + $device_pitch}]
        }
        set x [expr {max($next(n), $next(p)) + $group_gap}]
    } else {
        lassign $item kind resistor length from to capacitor
        set x0 [expr {$x - $device_pitch + 1.2 + $column_gap}]
        lappend columns [list $resistor $length $from $to $capacitor $x0]
        set x [expr {$x0 + 0.5 + ($sections - 1) * $section_pitch + 1.5 + $cap_side + 1.2 \
            + 1.2 + 0.9 + $column_gap + 1.2}]
    }
}
set right [expr {$x - $device_pitch - $group_gap + 2.2}]
set left 0.0

# terminals on the channel: net, x, and the row that it rises from
set terminals {}
foreach device $devices {
    lassign $device name type w left_net gate right_net x
    foreach net [list $left_net $right_net] side {-1 1} {
        if {$net in {vdd vss}} continue
        lappend terminals [list $net [expr {$x + $side}] $type]
    }
    lappend terminals [list $gate $x $type]
}
foreach column $columns {
    lassign $column resistor length from to capacitor x0
    lappend terminals [list $from [expr {$x0 + 0.25}] n]
    lappend terminals [list $to [expr {$x0 + 0.25 + ($sections - 1) * $section_pitch}] n]
    set xt [expr {$x0 + 0.5 + ($sections - 1) * $section_pitch + 1.5 + $cap_side + 1.2 + 1.2}]
    lappend terminals [list $to $xt c]
}

# reach of each net along the channel, ports out to their edge
set reach {}
foreach terminal $terminals {
    lassign $terminal net x
    if {[dict exists $reach $net]} {
        lassign [dict get $reach $net] a b
        dict set reach $net [list [expr {min($a, $x)}] [expr {max($b, $x)}]]
    } else {
        dict set reach $net [list $x $x]
    }
}
foreach net $left_ports {
    dict set reach $net [list [expr {$left + 0.25}] [lindex [dict get $reach $net] 1]]
}
foreach net $right_ports {
    dict set reach $net [list [lindex [dict get $reach $net] 0] [expr {$right - 0.25}]]
}

# tracks packed left edge first; nets whose reaches leave a gap of 1 um
# share a track
set order [lsort -real -index 1 [lmap net [dict keys $reach] {list $net {*}[dict get $reach $net]}]]
set ends {}
set track {}
foreach item $order {
    lassign $item net a b
    set index 0
    while {$index < [llength $ends] && [lindex $ends $index] > $a - 1.0} { incr index }
    if {$index == [llength $ends]} { lappend ends $b } else { lset ends $index $b }
    dict set track $net $index
}
set track_count [llength $ends]

set widest(n) 0
set widest(p) 0
foreach device $devices {
    lassign $device name type w
    set widest($type) [expr {max($widest($type), $w)}]
}
set track_base [expr {$widest(n) + 1.8}]
proc track_y {net} {
    global track track_base track_pitch
    return [expr {$track_base + [dict get $track $net] * $track_pitch}]
}
set pmos_bottom [expr {$track_base + $track_count * $track_pitch}]
set resistor_top [expr {0.6 + 20.2 + 1.0}]
set pmos_top [expr {max($pmos_bottom + $widest(p) + 1.48, $resistor_top)}]
set top [expr {$pmos_top + 0.8}]
set bottom -0.8

if {[file exists clkgen.mag]} { file delete clkgen.mag }
drc off
snap internal
load clkgen
units microns
box values 0 0 0 0

proc channel_riser {layer net x y} {
    set yt [track_y $net]
    rect $layer [expr {$x - 0.2}] [expr {min($y, $yt)}] [expr {$x + 0.2}] [expr {max($y + 0.4, $yt + 0.4)}]
    if {$layer eq "metal3"} {
        rect via3 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] [expr {$yt + 0.4}]
    } else {
        rect via4 [expr {$x - 0.2}] $yt [expr {$x + 0.2}] [expr {$yt + 0.4}]
    }
}

# nmos row: ring bottoms on y = 0, vss down to the rail on metal3, every
# other net up to its track on metal3
foreach device $devices {
    lassign $device name type w left_net gate right_net x
    if {$type ne "n"} continue
    set y [expr {$w / 2.0 + 0.74}]
    if {$w < 1} {
        place [narrow nmos $w] $name $x $y
    } else {
        place [magic::gencell_makecell sg13g2::sg13_lv_nmos w $w l 0.13 nf 1 guard 1] $name $x $y
    }
    foreach net [list $left_net $right_net] side {-1 1} {
        set xr [expr {$x + $side}]
        if {$w < 1} { narrow_flag $x $y $side } else { flag $x $y $side }
        if {$net eq "vss"} {
            rect metal3 [expr {$xr - 0.2}] 0 [expr {$xr + 0.2}] [expr {$y + 0.2}]
            rect via2 [expr {$xr - 0.2}] 0 [expr {$xr + 0.2}] 0.4
            rect via1 [expr {$xr - 0.2}] 0 [expr {$xr + 0.2}] 0.4
        } else {
            channel_riser metal3 $net $xr [expr {$y - 0.2}]
        }
    }
    if {$w < 1} {
        set pad [expr {[narrow_gate $x $y $w 1] - 0.2}]
    } else {
        set pad [expr {$y + $w / 2.0 + 0.1}]
        rect metal2 [expr {$x - 0.2}] [expr {$y - $w / 2.0 - 0.5}] [expr {$x + 0.2}] [expr {$y - $w / 2.0 - 0.1}]
    }
    rect metal2 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.4}]
    rect via2 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.4}]
    channel_riser metal3 $gate $x $pad
}

# pmos row: ring tops on one line, vdd up to the rail on metal3, every
# other net down to its track on metal5; one drain of each output runs on
# up to the top edge
set outputs {}
foreach device $devices {
    lassign $device name type w left_net gate right_net x
    if {$type ne "p"} continue
    set y [expr {$pmos_top - $w / 2.0 - 0.74}]
    place [magic::gencell_makecell sg13g2::sg13_lv_pmos w $w l 0.13 nf 1 guard 1] $name $x $y
    foreach net [list $left_net $right_net] side {-1 1} {
        set xr [expr {$x + $side}]
        flag $x $y $side
        if {$net eq "vdd"} {
            rect metal3 [expr {$xr - 0.2}] [expr {$y - 0.2}] [expr {$xr + 0.2}] $pmos_top
            rect via2 [expr {$xr - 0.2}] [expr {$pmos_top - 0.4}] [expr {$xr + 0.2}] $pmos_top
            rect via1 [expr {$xr - 0.2}] [expr {$pmos_top - 0.4}] [expr {$xr + 0.2}] $pmos_top
        } else {
            square via3 $xr $y 0.4
            square via4 $xr $y 0.4
            channel_riser metal5 $net $xr [expr {$y - 0.2}]
            if {$net in $top_ports && ![dict exists $outputs $net]} {
                rect metal5 [expr {$xr - 0.2}] $y [expr {$xr + 0.2}] $top
                dict set outputs $net $xr
            }
        }
    }
    set pad [expr {$y - $w / 2.0 - 0.5}]
    rect metal2 [expr {$x - 0.2}] [expr {$y + $w / 2.0 + 0.1}] [expr {$x + 0.2}] [expr {$y + $w / 2.0 + 0.5}]
    rect metal2 [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.4}]
    foreach via {via2 via3 via4} {
        rect $via [expr {$x - 0.2}] $pad [expr {$x + 0.2}] [expr {$pad + 0.4}]
    }
    channel_riser metal5 $gate $x $pad
}

# n-well over each run of pmos devices, broken at the delay columns
set runs {}
foreach device $devices {
    lassign $device name type w left_net gate right_net x
    if {$type ne "p"} continue
    if {[llength $runs] && $x - [lindex $runs end 1] < 2 * $device_pitch} {
        lset runs end 1 $x
    } else {
        lappend runs [list $x $x]
    }
}
set well_bottom [expr {$pmos_top - $widest(p) - 1.79}]
foreach run $runs {
    lassign $run a b
    rect nwell [expr {$a - 1.3}] $well_bottom [expr {$b + 1.3}] [expr {$pmos_top + 0.31}]
}

# Delay columns. The resistor's sections stand in series from the bottom
# rail up through the channel, both ends at the bottom, and the capacitor
# sits on the vss rail with its top plate taken out on TopMetal1 to a
# metal5 riser.
foreach column $columns {
    lassign $column resistor length from to capacitor x0
    set ends {}
    for {set i 0} {$i < $sections} {incr i} {
        set xc [expr {$x0 + 0.25 + $i * $section_pitch}]
        set name ${resistor}_$i
        box values [on_grid $xc] 0.6 [on_grid $xc] 0.6
        magic::gencell sg13g2::rppd $name w 0.5 l $length bar 0 guard 0
        select cell $name
        lassign [select bbox] bx1 by1 bx2 by2
        select clear
        set dy [expr {0.6 - $by1}]
        move n ${dy}um
        select clear
        lappend ends [list $xc [expr {0.6 + 0.18}] [expr {$by2 + $dy - 0.18}]]
    }
    for {set i 0} {$i < $sections - 1} {incr i} {
        lassign [lindex $ends $i] xa low high
        set xb [lindex $ends [expr {$i + 1}] 0]
        set ye [expr {$i % 2 == 0 ? $high : $low}]
        rect metal2 [expr {$xa - 0.18}] [expr {$ye - 0.18}] [expr {$xb + 0.18}] [expr {$ye + 0.18}]
    }
    foreach net [list $from $to] index [list 0 end] {
        lassign [lindex $ends $index] xc low
        square metal2 $xc $low 0.4
        square via2 $xc $low 0.4
        channel_riser metal3 $net $xc [expr {$low - 0.2}]
    }

    set cx [expr {$x0 + 0.5 + ($sections - 1) * $section_pitch + 1.5 + $cap_side / 2.0 + 0.6}]
    set cy [expr {$bottom + $cap_side / 2.0 + 0.6}]
    box values [on_grid $cx] [on_grid $cy] [on_grid $cx] [on_grid $cy]
    magic::gencell sg13g2::cap_cmim $capacitor w $cap_side l $cap_side
    select cell $capacitor
    lassign [select bbox] bx1 by1 bx2 by2
    move e [on_grid [expr {$cx - ($bx1 + $bx2) / 2.0}]]um
    move n [on_grid [expr {$cy - ($by1 + $by2) / 2.0}]]um
    select clear
    foreach xv [list [expr {$cx - 3.0}] $cx [expr {$cx + 3.0}]] {
        via_stack $xv [expr {$bottom + 0.5}] 0.4 1 5
    }
    set xt [expr {$cx + $cap_side / 2.0 + 0.6 + 1.2}]
    rect metal6 $cx [expr {$cy - 0.9}] [expr {$xt + 0.9}] [expr {$cy + 0.9}]
    square via5 $xt $cy 0.8
    square metal5 $xt $cy 0.8
    channel_riser metal5 $to $xt [expr {$cy - 0.2}]
}

# tracks
dict for {net span} $reach {
    lassign $span a b
    set y [track_y $net]
    rect metal4 [expr {$a - 0.25}] $y [expr {$b + 0.25}] [expr {$y + 0.4}]
}

# rails, with a substrate tie under vss along the whole row because the
# narrow nmos devices have no ring of their own
rect metal1 $left $bottom $right 0.2
rect psd [expr {$left + 0.3}] -0.75 [expr {$right - 0.3}] -0.25
rect psc [expr {$left + 0.38}] -0.67 [expr {$right - 0.38}] -0.33
rect metal1 $left [expr {$pmos_top - 0.2}] $right $top

# ports
set index 1
foreach net {clk rst test y p1 p1b p1d p1db p2 p2b p2d p2db sin sinb scm scmb dp dpb dn dnb strobe vdd vss} {
    if {$net eq "vdd"} {
        port_label vdd metal1 $left [expr {$pmos_top - 0.2}] [expr {$left + 1.0}] $top $index
    } elseif {$net eq "vss"} {
        port_label vss metal1 $left $bottom [expr {$left + 1.0}] 0.2 $index
    } elseif {$net in $left_ports} {
        set y [track_y $net]
        port_label $net metal4 $left $y [expr {$left + 0.5}] [expr {$y + 0.4}] $index
    } elseif {$net in $right_ports} {
        set y [track_y $net]
        port_label $net metal4 [expr {$right - 0.5}] $y $right [expr {$y + 0.4}] $index
    } else {
        set x [dict get $outputs $net]
        port_label $net metal5 [expr {$x - 0.2}] [expr {$top - 0.4}] [expr {$x + 0.2}] $top $index
    }
    incr index
}

select top cell
lassign [select bbox] x1 y1 x2 y2
puts [format "clkgen %.1f x %.1f um, area %.0f um2, %d tracks" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}] $track_count]
gds write clkgen.gds
add_extblock clkgen.gds
quit -noprompt
