# device sizes in um, per finger where a device has fingers; m5, m6 and
# mn3 are drawn as two fingers each so that their row stays low
set pair_w 5;      set pair_l 2;   set pair_units 4
set load_w 4;      set load_l 4
set casc_w 4;      set casc_l 0.5
set mirror_w 10;   set mirror_l 2
set cmfbp_w 5;     set cmfbp_l 1
set out_w 4.5;     set out_l 3
set tailref_w 2;   set tailref_l 1
set cmpair_w 2;    set cmpair_l 0.5
set diode_w 4;     set diode_l 4
set cascref_w 4;   set cascref_l 0.5
set cc_side 25.8;  set cs_side 8.2
set rz_w 1;        set rz_l 75;       set rz_segments 2
set rn3_w 0.5;     set rn3_l 140;     set rn3_segments 2

# The segment count sets the field's height, matched to the bands, and
# must be even so that both ends of a chain face the tracks below. 22
# segments of 96.45 um come 0.1 um short of the schematic's four sections
# of 530.5 um, well inside the match tolerance.
set rsense_w 0.5;  set rsense_l 2121.9; set rsense_segments 22

set track_pitch 0.9
set strap_pitch 1.2

source [file join [file dirname [info script]] draw.tcl]

if {[file exists ota2.mag]} { file delete ota2.mag }
load ota2
units microns
snap internal
box values 0 0 0 0

set hooks {}
set straps {}

# the p side's straps run left of the bands and the n side's right of them
proc strap_side {net} {
    global straps axis
    if {[lindex [dict get $straps $net] 0] < $axis} { return left }
    return right
}

proc group_width {type group} {
    lassign $group w l gates
    set ends [expr {$type eq "pmos" ? 0.92 : 0.3}]
    return [expr {[llength $gates] * ($l + 0.38) + $ends}]
}

proc band_width {type groups} {
    set margin [expr {$type eq "pmos" ? 2.3 : 0.5}]
    set width [expr {2 * $margin + 1.0}]
    foreach group $groups {
        set width [expr {$width + [group_width $type $group] + 1.0}]
    }
    return $width
}

# a row of devices with source/drain tracks below and gate tracks above,
# in a substrate ring, pmos with a bulk ring and n-well inside it; each
# row is centred on the block's axis
proc band {name type bulk y0 sdnets gatenets groups} {
    global track_pitch axis
    set margin [expr {$type eq "pmos" ? 2.3 : 0.5}]
    set x0 [expr {$axis - [band_width $type $groups] / 2.0}]
    lassign [device_row $name $type $x0 $y0 $margin $sdnets $gatenets $groups] x1 x2 ytop
    set y2 [expr {$ytop + $margin}]

    ring psd psc $x1 $y0 $x2 $y2
    ring_hook vss [expr {$x1 + 0.25}] [expr {$y0 + 0.25}]
    if {$type eq "pmos"} {
        ring nsd nsc [expr {$x1 + 1.8}] [expr {$y0 + 1.8}] [expr {$x2 - 1.8}] [expr {$y2 - 1.8}]
        rect nwell [expr {$x1 + 1.4}] [expr {$y0 + 1.4}] [expr {$x2 - 1.4}] [expr {$y2 - 1.4}]
        if {[strap_side $bulk] eq "left"} {
            ring_hook $bulk [expr {$x1 + 2.05}] [expr {$y0 + 2.05}]
        } else {
            ring_hook $bulk [expr {$x2 - 2.05}] [expr {$y0 + 2.05}]
        }
    }
    return $y2
}

# band contents, bottom to top; the loads sit side by side in the middle
# of their row and each cascode at its own side's end, so that xa and xb
# see equal track lengths
set loads [list \
    [list $casc_w $casc_l {vss} {vss vss}] \
    [list $casc_w $casc_l {vc vc} {xla xa xla}] \
    [list $load_w $load_l {vss} {vss vss}] \
    [list $load_w $load_l {nb nb} {vss xla vss}] \
    [list $load_w $load_l {nb nb} {vss xlb vss}] \
    [list $load_w $load_l {vss} {vss vss}] \
    [list $casc_w $casc_l {vc vc} {xlb xb xlb}] \
    [list $casc_w $casc_l {vss} {vss vss}]]

set second [list \
    [list $diode_w $diode_l {nb} {nb vss}] \
    [list $cmpair_w $cmpair_l {cms vocm} {cmc ct cmd}] \
    [list $out_w $out_l {xa xa xb xb} {vss outp vss outn vss}] \
    [list $tailref_w $tailref_l {nc nc nc} {nc vss ct vss}] \
    [list $cascref_w $cascref_l {vc vc} {vcr vc vcr}]]

lassign [pair_row [interleave $pair_units 0 1] {xa xb} {inp inn} tail tail] gates stripes
set pair [list [list $pair_w $pair_l $gates $stripes]]

# mb4, mb1, mt1 and mb2 in one row of shared sources, mb3 alone, then
# the cmfb diodes either side of mt2
set mirrors [list \
    [list $mirror_w $mirror_l [lrepeat 6 ibias] {vc vdd ibias vdd tail vdd nb}] \
    [list $mirror_w $mirror_l {ibias} {vdd nc}] \
    [list $cmfbp_w $cmfbp_l {cmc cmc cmc cmd} {cmc vdd tail vdd cmd}]]

lassign [pair_row {0 1 1 0} {outp outn} {ibias ibias} vdd vdd] gates stripes
set outputs [list [list $mirror_w $mirror_l $gates $stripes]]

# strap channels, outer to inner on the left and inner to outer on the
# right, so that each p-side net faces its n-side twin
set left_straps {outp za xa xla cms vss tail nb vc vcr}
set right_straps {cmd cmc nc ibias vdd cms xlb xb zb outn}

# m5 track rows below the resistor field, twins of the two sides sharing one
set row {cms 0 outp 1 outn 1 xa 2 xb 2 za 3 zb 3 vss 4 vcr 5}
set rbase 2.0
set rstart [expr {$rbase + ([tcl::mathfunc::max {*}[dict values $row]] + 1) * 1.2 + 1.0}]
set segment_l [expr {double($rsense_l) / $rsense_segments}]

# x plan: rn3, rsa and rza, left straps, bands, right straps, rzb and rsb
proc series_width {w segments} { return [expr {$segments * ($w + 0.7) - 0.7}] }
set x_left_straps [expr {1.0 + [series_width $rn3_w $rn3_segments] + 1.0 \
    + [series_width $rsense_w $rsense_segments] + 1.0 \
    + [series_width $rz_w $rz_segments] + 2.0}]
set x $x_left_straps
foreach net $left_straps {
    dict lappend straps $net $x
    set x [expr {$x + $strap_pitch}]
}
set bands_width 0
foreach {type groups} [list nmos $loads nmos $second pmos $pair pmos $mirrors pmos $outputs] {
    set bands_width [expr {max($bands_width, [band_width $type $groups])}]
}
set axis [expr {$x - $strap_pitch + 2.0 + $bands_width / 2.0}]
set x [expr {$axis + $bands_width / 2.0 + 2.0}]
foreach net $right_straps {
    dict lappend straps $net $x
    set x [expr {$x + $strap_pitch}]
}
set x_right_field [expr {$x - $strap_pitch + 2.0}]

# bands
set gap 2.0
set y 0
set y [band loads nmos vss $y {vss xla xlb xa xb} {vss nb vc} $loads]
set y [band second nmos vss [expr {$y + $gap}] {vss nb cmc ct cmd outp outn nc vc vcr} \
    {nb cms vocm xa xb nc vc} $second]
set y [band pair pmos tail [expr {$y + $gap}] {xa tail xb} {inp inn tail} $pair]
set y [band mirrors pmos vdd [expr {$y + $gap}] {vdd vc ibias tail nb nc cmc cmd} \
    {ibias cmc cmd} $mirrors]
set y [band outputs pmos vdd [expr {$y + $gap}] {vdd outp outn} {ibias vdd} $outputs]
set top $y

proc track_y {net} {
    global rbase row
    return [expr {$rbase + [dict get $row $net] * 1.2}]
}

proc serpentine {name w l segments a b x} {
    global rstart
    set ends {}
    for {set i 0} {$i < $segments} {incr i} {
        lassign [resistor ${name}_$i $w [expr {double($l) / $segments}] $x $rstart] xc yb yt x2
        lappend ends [list $xc $yb $yt]
        set x [expr {$x2 + 0.7}]
    }
    for {set i 0} {$i < $segments - 1} {incr i} {
        lassign [lindex $ends $i] x1 y1 y2
        set x2 [lindex $ends [expr {$i + 1}] 0]
        set ye [expr {$i % 2 == 0 ? $y2 : $y1}]
        rect metal2 [expr {$x1 - 0.18}] [expr {$ye - 0.18}] [expr {$x2 + 0.18}] [expr {$ye + 0.18}]
    }
    lassign [lindex $ends 0] xc yb
    stack_hook $a $xc $yb [track_y $a]
    lassign [lindex $ends end] xc yb
    stack_hook $b $xc $yb [track_y $b]
    return [expr {$x - 0.7 + 1.0}]
}

set x 1.0
set x [serpentine rn3 $rn3_w $rn3_l $rn3_segments vss vcr $x]
set x [serpentine rsa $rsense_w $rsense_l $rsense_segments outp cms $x]
set x [serpentine rza $rz_w $rz_l $rz_segments za xa $x]
set x $x_right_field
set x [serpentine rzb $rz_w $rz_l $rz_segments xb zb $x]
set x [serpentine rsb $rsense_w $rsense_l $rsense_segments cms outn $x]
set top [expr {max($top, $rstart + $segment_l + 1.0)}]

# capacitors over their own side's sense resistor, top plate out on m6,
# bottom plate on an m5 tab, both to the straps beside the field
proc capacitor {name side top bottom edge y} {
    global hooks straps
    set strap_top [lindex [dict get $straps $top] 0]
    set strap_bottom [lindex [dict get $straps $bottom] 0]
    set to_right [expr {$strap_top > $edge}]
    set x [expr {$to_right ? $edge - $side - 1.2 : $edge}]
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 40 lmax 40
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    set yb [expr {$y1 + 1.0}]
    if {$to_right} {
        set xt [expr {$strap_top - 1.4}]
        rect metal6 $cx [expr {$cy - 0.9}] [expr {$xt + 0.9}] [expr {$cy + 0.9}]
        rect metal5 [expr {$xt - 0.4}] [expr {$cy - 0.4}] [expr {$strap_top + 0.3}] [expr {$cy + 0.4}]
        rect metal5 [expr {$x2 - 0.5}] [expr {$yb - 0.3}] [expr {$strap_bottom + 0.3}] [expr {$yb + 0.3}]
    } else {
        set xt [expr {$strap_top + 1.4}]
        rect metal6 [expr {$xt - 0.9}] [expr {$cy - 0.9}] $cx [expr {$cy + 0.9}]
        rect metal5 [expr {$strap_top - 0.3}] [expr {$cy - 0.4}] [expr {$xt + 0.4}] [expr {$cy + 0.4}]
        rect metal5 [expr {$strap_bottom - 0.3}] [expr {$yb - 0.3}] [expr {$x1 + 0.5}] [expr {$yb + 0.3}]
    }
    square via5 $xt $cy 0.8
    lappend hooks [list metal5 $top $cy $strap_top]
    lappend hooks [list metal5 $bottom $yb $strap_bottom]
    return $y2
}

set edge_left [expr {$x_left_straps - 3.0}]
set edge_right [expr {[lindex [dict get $straps outn] 0] + 3.0}]
set y [expr {$rstart + 2.0}]
set y [capacitor cca $cc_side za outp $edge_left $y]
capacitor csa $cs_side outp cms $edge_left [expr {$y + 3.0}]
set y [expr {$rstart + 2.0}]
set y [capacitor ccb $cc_side zb outn $edge_right $y]
capacitor csb $cs_side outn cms $edge_right [expr {$y + 3.0}]

# tracks to straps and to the left edge; a track goes to its net's
# nearest strap and takes a via at every strap that it passes
set left_ports {inp inn vocm ibias}
set tracks {}
foreach h $hooks {
    lassign $h layer net ytrack x
    dict lappend tracks [list $layer $net $ytrack] $x
}
set reach {}
foreach key [dict keys $tracks] {
    lassign $key layer net ytrack
    set xs [dict get $tracks $key]
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {[dict exists $straps $net]} {
        set near {}
        foreach strap [dict get $straps $net] {
            set distance [expr {$strap < $x1 ? $x1 - $strap : ($strap > $x2 ? $strap - $x2 : 0)}]
            lappend near [list $distance $strap]
        }
        set strap [lindex [lsort -real -index 0 $near] 0 1]
        set x1 [expr {min($x1, $strap)}]
        set x2 [expr {max($x2, $strap)}]
        foreach strap [dict get $straps $net] {
            if {$strap < $x1 || $strap > $x2} continue
            if {$layer eq "metal3"} { square via3 $strap $ytrack 0.4 } else { square via4 $strap $ytrack 0.4 }
            dict lappend reach $net,$strap $ytrack
        }
    }
    if {$layer eq "metal3" && [lsearch $left_ports $net] >= 0 && ![dict exists $reach port_$net]} {
        set x1 0.2
        dict set reach port_$net $ytrack
    }
    set h [expr {$layer eq "metal3" ? 0.2 : 0.25}]
    rect $layer [expr {$x1 - 0.2}] [expr {$ytrack - $h}] [expr {$x2 + 0.2}] [expr {$ytrack + $h}]
}

dict for {net xs} $straps {
    foreach x $xs {
        if {![dict exists $reach $net,$x]} continue
        set ys [dict get $reach $net,$x]
        set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
        set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
        if {$net eq "vss"} { set y1 0 }
        if {$net in {vdd outp outn}} { set y2 $top }
        rect metal4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
    }
}

set index 1
foreach net {inp inn outp outn vocm ibias vdd vss} {
    if {[lsearch $left_ports $net] >= 0} {
        set yp [dict get $reach port_$net]
        port_label $net metal3 0 [expr {$yp - 0.2}] 0.4 [expr {$yp + 0.2}] $index
    } elseif {$net eq "vss"} {
        set x [lindex [dict get $straps vss] 0]
        port_label vss metal4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.4 $index
    } else {
        set x [lindex [dict get $straps $net] 0]
        port_label $net metal4 [expr {$x - 0.3}] [expr {$top - 0.4}] [expr {$x + 0.3}] $top $index
    }
    incr index
}

select top cell
lassign [select bbox] x1 y1 x2 y2
puts [format "ota2 area %.1f x %.1f um = %.0f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]
gds write ota2.gds

add_extblock ota2.gds
quit -noprompt
