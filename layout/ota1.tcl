# device sizes in um, per finger where a device has fingers
set pair_w 5;      set pair_l 2;   set pair_units 6
set load_w 16;     set load_l 4;   set load_units 2
set casc_w 16;     set casc_l 0.5; set casc_units 2
set mirror_w 10;   set mirror_l 2
set cmfbp_w 10;    set cmfbp_l 1
set out_w 12;      set out_l 2
set tailref_w 4;   set tailref_l 1
set cmpair_w 4;    set cmpair_l 0.5
set cc_side 36.5;  set cs_side 11.5
set rz_w 1;        set rz_l 22
set rdeg_w 2;      set rdeg_l 8
set rn1_w 2;       set rn1_l 32
set rn3_w 0.5;     set rn3_l 50
set rsense_w 0.5;  set rsense_l 960; set rsense_segments 20

set track_pitch 0.9
set strap_pitch 1.2

source [file join [file dirname [info script]] draw.tcl]

if {[file exists ota1.mag]} { file delete ota1.mag }
load ota1
units microns
snap internal
box values 0 0 0 0

set hooks {}
set straps {}
set rightmost 0

# a row of devices with source/drain tracks below and gate tracks above,
# in a substrate ring, pmos with a bulk ring and n-well inside it
proc band {name type bulk x0 y0 sdnets gatenets groups} {
    global track_pitch rightmost
    set margin [expr {$type eq "pmos" ? 2.3 : 0.5}]
    lassign [device_row $name $type $x0 $y0 $margin $sdnets $gatenets $groups] x1 x2 ytop
    set y2 [expr {$ytop + $margin}]

    if {$type eq "pmos"} {
        ring psd psc $x1 $y0 $x2 $y2
        ring nsd nsc [expr {$x1 + 1.8}] [expr {$y0 + 1.8}] [expr {$x2 - 1.8}] [expr {$y2 - 1.8}]
        rect nwell [expr {$x1 + 1.4}] [expr {$y0 + 1.4}] [expr {$x2 - 1.4}] [expr {$y2 - 1.4}]
        ring_hook vss [expr {$x2 - 0.25}] [expr {$y0 + 0.25}]
        ring_hook $bulk [expr {$x2 - 2.05}] [expr {$y0 + 2.05}]
    } else {
        ring psd psc $x1 $y0 $x2 $y2
        ring_hook vss [expr {$x2 - 0.25}] [expr {$y0 + 0.25}]
    }
    set rightmost [expr {max($rightmost, $x2)}]
    return $y2
}

# bands, bottom to top
set gap 2.0
set y 0
set left 1.0

set unit_a [list $load_w $load_l {nb nb} {xsa xla xsa}]
set unit_b [list $load_w $load_l {nb nb} {xsb xlb xsb}]
set dummy [list $load_w $load_l {vss} {vss vss}]
set y [band loads nmos vss $left $y {vss xsa xla xsb xlb nbs nb} {vss nb} \
    [concat [list $dummy] [interleave $load_units $unit_a $unit_b] \
         [list $dummy [list $load_w $load_l {nb} {nb nbs}]]]]

set unit_a [list $casc_w $casc_l {vc vc} {xla xa xla}]
set unit_b [list $casc_w $casc_l {vc vc} {xlb xb xlb}]
set dummy [list $casc_w $casc_l {vss} {vss vss}]
set y [band cascodes nmos vss $left [expr {$y + $gap}] {vss xla xa xlb xb vcr vc} {vss vc} \
    [concat [list $dummy] [interleave $casc_units $unit_a $unit_b] \
         [list $dummy [list $casc_w $casc_l {vc} {vc vcr}]]]]

set y [band second nmos vss $left [expr {$y + $gap}] {vss outp outn nc ct cmc cmd} {xa xb nc cms vocm} \
    [list [list $out_w $out_l {xa xa xb xb} {vss outp vss outn vss}] \
         [list $tailref_w $tailref_l {nc nc nc} {nc vss ct vss}] \
         [list $cmpair_w $cmpair_l {cms vocm} {cmc ct cmd}]]]

lassign [pair_row [interleave $pair_units 0 1] {xa xb} {inp inn} tail tail] gates stripes
set pair_bottom [expr {$y + $gap}]
set y [band pair pmos tail $left $pair_bottom {tail xa xb} {inp inn tail} \
    [list [list $pair_w $pair_l $gates $stripes]]]

set mirrors {ibias ibias ibias ibias nb nb nc nc vc vc tail tail tail tail}
set stripes {vdd vdd}
foreach {a b} $mirrors { lappend stripes $a vdd }
lappend stripes vdd
set y [band mirrors pmos vdd $left [expr {$y + $gap}] {vdd ibias nb nc vc tail cmc cmd} {ibias vdd cmc cmd} \
    [list [list $mirror_w $mirror_l [concat vdd [lrepeat 14 ibias] vdd] $stripes] \
         [list $cmfbp_w $cmfbp_l {cmc cmc cmc cmc cmc cmc cmc cmd} {cmc vdd tail vdd tail vdd tail vdd cmd}]]]

foreach {name pattern} {outa {0 1 0 1 0 1 0 1 0} outb {1 0 1 0 1 0 1 0 1}} {
    lassign [pair_row $pattern {outp outn} {ibias ibias} vdd vdd] gates stripes
    set y [band $name pmos vdd $left [expr {$y + $gap}] {vdd outp outn} {ibias vdd} \
        [list [list $mirror_w $mirror_l $gates $stripes]]]
}
set top $y

# strap channel
set strap_nets {vss vdd tail ibias nb nbs nc vc vcr xsa xsb xla xlb xa xb cmc cmd cms za zb outp outn}
set x [expr {$rightmost + 2.0}]
foreach net $strap_nets {
    dict set straps $net $x
    set x [expr {$x + $strap_pitch}]
}
set column [expr {$x + 2.0}]

set lower {outp cms outn vss xa xb}
set upper {za zb xsa xsb nbs vcr}
set rbase 2.0
set rstart [expr {$rbase + [llength $lower] * 1.2 + 1.0}]
set rtop [expr {$rstart + max($rsense_l / $rsense_segments, $rn3_l, $rn1_l, $rz_l) + 1.0}]
set x $column
foreach {name w l bottom upperend} [list rza $rz_w $rz_l xa za rzb $rz_w $rz_l xb zb \
        r3 $rdeg_w $rdeg_l vss xsa r4 $rdeg_w $rdeg_l vss xsb \
        rn1 $rn1_w $rn1_l vss nbs rn3 $rn3_w $rn3_l vss vcr] {
    lassign [resistor $name $w $l $x $rstart] xc yb yt x2
    stack_hook $bottom $xc $yb [expr {$rbase + [lsearch $lower $bottom] * 1.2}]
    set yu [expr {$rtop + 1.0 + [lsearch $upper $upperend] * 1.2}]
    stack_hook $upperend $xc $yt $yu
    set x [expr {$x2 + 1.5}]
}

# sense resistors as series segments, both ends at the bottom
foreach {name a b} {sa outp cms sb outn cms} {
    set ends {}
    for {set i 0} {$i < $rsense_segments} {incr i} {
        lassign [resistor r${name}_$i $rsense_w [expr {$rsense_l / $rsense_segments}] $x $rstart] xc yb yt x2
        lappend ends [list $xc $yb $yt]
        set x [expr {$x2 + 0.7}]
    }
    for {set i 0} {$i < $rsense_segments - 1} {incr i} {
        lassign [lindex $ends $i] x1 y1 y2
        set x2 [lindex $ends [expr {$i + 1}] 0]
        set ye [expr {$i % 2 == 0 ? $y2 : $y1}]
        rect metal2 [expr {$x1 - 0.18}] [expr {$ye - 0.18}] [expr {$x2 + 0.18}] [expr {$ye + 0.18}]
    }
    lassign [lindex $ends 0] xc yb
    stack_hook $a $xc $yb [expr {$rbase + [lsearch $lower $a] * 1.2}]
    lassign [lindex $ends end] xc yb
    stack_hook $b $xc $yb [expr {$rbase + [lsearch $lower $b] * 1.2}]
    set x [expr {$x + 1.0}]
}
set y [expr {$rtop + 1.0 + [llength $upper] * 1.2 + 2.0}]

# capacitors, stacked; top plate out on metal6, bottom plate on a metal5 tab
proc capacitor {name side top bottom x y} {
    global hooks straps
    box values [on_grid $x] [on_grid $y] [on_grid $x] [on_grid $y]
    magic::gencell sg13g2::cap_cmim $name w $side l $side wmax 40 lmax 40
    select cell $name
    lassign [select bbox] x1 y1 x2 y2
    select clear
    set cy [expr {($y1 + $y2) / 2.0}]
    set xt [expr {[dict get $straps $top] + 1.4}]
    rect metal6 [expr {$xt - 0.9}] [expr {$cy - 0.9}] [expr {$x1 + $side / 2.0}] [expr {$cy + 0.9}]
    square via5 $xt $cy 0.8
    rect metal5 [expr {[dict get $straps $top] - 0.3}] [expr {$cy - 0.4}] [expr {$xt + 0.4}] [expr {$cy + 0.4}]
    lappend hooks [list metal5 $top $cy [dict get $straps $top]]
    set yb [expr {$y1 + 1.0}]
    rect metal5 [expr {[dict get $straps $bottom] - 0.3}] [expr {$yb - 0.3}] [expr {$x1 + 0.5}] [expr {$yb + 0.3}]
    lappend hooks [list metal5 $bottom $yb [dict get $straps $bottom]]
    return $y2
}

set y [capacitor cca $cc_side za outp $column $y]
set y [capacitor ccb $cc_side zb outn $column [expr {$y + 3.0}]]
set y [capacitor csa $cs_side outp cms $column [expr {$y + 3.0}]]
set y [capacitor csb $cs_side outn cms $column [expr {$y + 3.0}]]
set top [expr {max($top, $y)}]

# tracks to straps and to the left edge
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
        set xs [dict get $straps $net]
        set x1 [expr {min($x1, $xs)}]
        set x2 [expr {max($x2, $xs)}]
        if {$layer eq "metal3"} { square via3 $xs $ytrack 0.4 } else { square via4 $xs $ytrack 0.4 }
        dict lappend reach $net $ytrack
    }
    if {$layer eq "metal3" && [lsearch $left_ports $net] >= 0 && ![dict exists $reach port_$net]} {
        set x1 0.2
        dict set reach port_$net $ytrack
    }
    set h [expr {$layer eq "metal3" ? 0.2 : 0.25}]
    rect $layer [expr {$x1 - 0.2}] [expr {$ytrack - $h}] [expr {$x2 + 0.2}] [expr {$ytrack + $h}]
}

foreach net $strap_nets {
    if {![dict exists $reach $net]} continue
    set ys [dict get $reach $net]
    set y1 [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set y2 [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    if {$net eq "vss"} { set y1 0 }
    if {$net in {vdd outp outn}} { set y2 $top }
    set x [dict get $straps $net]
    rect metal4 [expr {$x - 0.3}] $y1 [expr {$x + 0.3}] $y2
}

set index 1
foreach net {inp inn outp outn vocm ibias vdd vss} {
    if {[lsearch $left_ports $net] >= 0} {
        set yp [dict get $reach port_$net]
        port_label $net metal3 0 [expr {$yp - 0.2}] 0.4 [expr {$yp + 0.2}] $index
    } elseif {$net eq "vss"} {
        set x [dict get $straps vss]
        port_label vss metal4 [expr {$x - 0.3}] 0 [expr {$x + 0.3}] 0.4 $index
    } else {
        set x [dict get $straps $net]
        port_label $net metal4 [expr {$x - 0.3}] [expr {$top - 0.4}] [expr {$x + 0.3}] $top $index
    }
    incr index
}

select top cell
puts "ota1 bbox [select bbox]"
gds write ota1.gds

add_extblock ota1.gds
quit -noprompt
