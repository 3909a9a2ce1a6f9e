source [file join [file dirname [file normalize [info script]]] spectrum.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable boltzmann 1.380649e-23
    variable rate 2.048e6
    variable band 8e3

    # figures of the block benches that set the model, by bench
    variable needs {
        ota1_ac {dc_gain_db noise_1k_nv noise_1m_nv noise_bw_mhz referral}
        ota1_loop {decay_tau_ns decay_intercept slew_v_per_us kick_share}
        ota2_ac {dc_gain_db}
        model_phases {phase_loss_ns}
    }
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc model::read_text {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# A deck with the corner's models and cells in its own folder, run from
# there because decks write their tables beside them. ngspice exits 0 after
# most failures, so its log is searched as well. Returns the log's figures.
proc model::run_deck {folder title body} {
    file mkdir $folder
    set deck [file join $folder run.sp]
    set channel [open $deck w]
    puts $channel $title
    puts $channel ".include \"[environment SIGNOFF_HEADER]\""
    puts $channel ".include \"[environment SIGNOFF_NETLIST]\""
    puts $channel $body
    close $channel

    set log [file join $folder run.log]
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "[file tail $folder]: ngspice failed: $message"
    }
    set text [read_text $log]
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|failed!} $line]} {
            error "[file tail $folder]: $line"
        }
    }
    read_figures $text
}

# One of the project's bench decks, in folder/NAME
proc model::bench_deck {name folder} {
    variable root
    set lines [split [read_text [file join $root benches $name.sp]] \n]
    run_deck [file join $folder $name] [lindex $lines 0] [join [lrange $lines 1 end] \n]
}

# The bench's post script on the tables that its deck wrote in folder/NAME;
# its notes are passed on
proc model::run_post {name arguments folder} {
    variable root
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) [file join $folder $name]
    set failed [catch {exec [info nameofexecutable] [file join $root measure post.tcl] {*}$arguments 2>@1} text]
    set ::env(SIGNOFF_DIR) $saved
    if {$failed} {
        error "$name: post.tcl $arguments failed: $text"
    }
    foreach line [split $text \n] {
        if {[string match note:* $line]} {
            puts "$name $line"
        }
    }
    read_figures $text
}

# "name = value" lines of a log, the last value of each name
proc model::read_figures {text} {
    set figures {}
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            dict set figures $name $value
        }
    }
    return $figures
}

proc model::require {figures bench} {
    variable needs
    require_names $figures $bench [dict get $needs $bench]
}

proc model::require_names {figures bench names} {
    set result {}
    foreach name $names {
        if {![dict exists $figures $name]} {
            error "$bench printed no $name"
        }
        set value [dict get $figures $name]
        if {![string is double -strict $value] || [catch {expr {double($value)}} number]} {
            error "$bench: $name is not a number: $value"
        }
        dict set result $name $number
    }
    return $result
}

# cap_cmim constants of the corner's capacitor section
proc model::cap_constants {header} {
    set channel [open $header r]
    set text [read $channel]
    close $channel
    if {![regexp -line {^\.lib\s+(\S+cornerCAP\.lib)\s+(\S+)} $text -> library section]} {
        error "$header names no cornerCAP.lib section"
    }
    set channel [open $library r]
    set text [read $channel]
    close $channel
    set body ""
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".lib" && [lindex $words 1] eq [string tolower $section]} {
            set inside 1
        } elseif {$inside && [lindex $words 0] eq ".endl"} {
            break
        } elseif {$inside} {
            append body $line \n
        }
    }
    if {$body eq ""} {
        error "$library has no section $section"
    }
    if {![regexp -line {(?i)^\.param\s+cap_carea\s*=\s*(\S+)} $body -> area]} {
        error "$library: section $section sets no cap_carea"
    }
    if {![regexp -line {(?i)^\.include\s+(\S+)} $body -> models]} {
        error "$library: section $section includes no model file"
    }
    set channel [open [file join [file dirname $library] $models] r]
    set text [read $channel]
    close $channel
    if {![regexp {(?i)model\s+cmim_core\s+C\s*\([^)]*CJSW\s*=\s*([-+0-9.eE]+)} $text -> perimeter]} {
        error "$models has no cmim_core perimeter term"
    }
    set area [expr [string map {E e} $area]]
    list $area $perimeter
}

# cap_cmim of a subcircuit between two nodes, in farads; area is per um2
# and perimeter per um as in the kit's cmim_core
proc model::capacitance {netlist cell plus minus area perimeter} {
    set channel [open $netlist r]
    set text [read $channel]
    close $channel
    set inside 0
    set total 0.0
    set found 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq $cell}]
            if {$inside} {
                incr found
            }
            continue
        }
        if {!$inside} {
            continue
        }
        if {[lindex $words 0] eq ".ends"} {
            set inside 0
            continue
        }
        if {[lsearch -exact $words cap_cmim] != 3} {
            continue
        }
        set nodes [lrange $words 1 2]
        if {$nodes ne [list $plus $minus] && $nodes ne [list $minus $plus]} {
            continue
        }
        set values {w "" l "" m 1}
        foreach word [lrange $words 4 end] {
            if {[regexp {^(w|l|m)=([0-9.e+-]+)(u?)$} $word -> key number micro]} {
                dict set values $key [expr {$micro eq "u" ? $number : $number * 1e6}]
                if {$key eq "m"} {
                    dict set values m $number
                }
            }
        }
        dict with values {
            if {$w eq "" || $l eq ""} {
                error "$netlist: no size in: $line"
            }
            set total [expr {$total + $m * ($area * $w * $l + $perimeter * 2.0 * ($w + $l))}]
        }
    }
    if {$found != 1} {
        error "$netlist holds $found subcircuits $cell"
    }
    if {$total <= 0} {
        error "$netlist: $cell has no cap_cmim from $plus to $minus"
    }
    return $total
}

# model parameters from the block figures, capacitors and temperature
proc model::parameters {figures capacitors temperature} {
    foreach bench {ota1_ac ota1_loop ota2_ac model_phases} {
        if {![dict exists $figures $bench]} {
            error "no figures of $bench"
        }
        set $bench [require [dict get $figures $bench] $bench]
    }
    foreach name {cs1 ci1 cs2 cr2 ci2} {
        if {![dict exists $capacitors $name]} {
            error "no capacitor $name"
        }
        set $name [dict get $capacitors $name]
    }
    if {![string is double -strict $temperature]} {
        error "temperature is not a number: $temperature"
    }
    # The post-slew fit is left out where ota1_loop found the full-scale
    # step too irregular to fit; the law alone then settles every packet.
    # model_agreement needs the fit and fails without it.
    set loop_figures [dict get $figures ota1_loop]
    if {[dict exists $loop_figures slewed_tau_ns] && [dict exists $loop_figures slewed_intercept]} {
        set slewed [require_names $loop_figures ota1_loop {slewed_tau_ns slewed_intercept}]
        set slewed_tau_ns [dict get $slewed slewed_tau_ns]
        set slewed_intercept [dict get $slewed slewed_intercept]
    } else {
        set slewed_tau_ns 0.0
        set slewed_intercept 0.0
    }
    set white [dict get $ota1_ac noise_1m_nv]
    set total [dict get $ota1_ac noise_1k_nv]
    if {$total < $white} {
        error "ota1_ac: noise at 1 kHz ($total nV) below the white density ($white nV)"
    }
    dict create \
        A1 [expr {$cs1 / $ci1}] \
        A2 [expr {$cs2 / $ci2}] \
        B [expr {$cr2 / $cs2}] \
        GAIN1_DB [dict get $ota1_ac dc_gain_db] \
        GAIN2_DB [dict get $ota2_ac dc_gain_db] \
        CS1 $cs1 CS2 $cs2 CR2 $cr2 CI2 $ci2 \
        TEMP_C [expr {double($temperature)}] \
        TAU1 [expr {[dict get $ota1_loop decay_tau_ns] * 1e-9}] \
        INTERCEPT1 [dict get $ota1_loop decay_intercept] \
        SLEW1 [expr {[dict get $ota1_loop slew_v_per_us] * 1e6}] \
        KICK1 [dict get $ota1_loop kick_share] \
        SLEWED_TAU1 [expr {$slewed_tau_ns * 1e-9}] \
        SLEWED_INTERCEPT1 $slewed_intercept \
        PHASE_LOSS [expr {[dict get $model_phases phase_loss_ns] * 1e-9}] \
        WHITE1 [expr {$white * 1e-9}] \
        FLICKER1 [expr {sqrt($total ** 2 - $white ** 2) * 1e-9}] \
        NOISE_BW1 [expr {[dict get $ota1_ac noise_bw_mhz] * 1e6}] \
        REFERRAL1 [dict get $ota1_ac referral]
}

# the same parameters with every cause but quantization taken out
proc model::quantization_only {parameters} {
    dict set parameters TEMP_C -273.15
    dict set parameters TAU1 0.0
    dict set parameters SLEWED_TAU1 0.0
    dict set parameters WHITE1 0.0
    dict set parameters FLICKER1 0.0
    return $parameters
}

# top of one run: the model with its parameters and the tone testbench
proc model::write_top {path parameters tone} {
    set model {}
    dict for {name value} $parameters {
        if {![string is double -strict $value]} {
            error "model parameter $name is not a number: $value"
        }
        lappend model [format ".%s(%.12g)" $name $value]
    }
    set bench {}
    dict for {name value} $tone {
        if {![string is double -strict $value]} {
            error "tone parameter $name is not a number: $value"
        }
        lappend bench [format ".%s(%s)" $name $value]
    }
    set channel [open $path w]
    puts $channel "`timescale 1ns / 1fs"
    puts $channel "module run;"
    puts $channel "  real vinp, vinn, vrefp, vrefn;"
    puts $channel "  logic clk, rst, test, bit_out;"
    puts $channel "  vigrel_model #([join $model {, }]) model (.vinp, .vinn, .vrefp, .vrefn, .clk, .rst, .test, .bit_out);"
    puts $channel "  model_tone #([join $bench {, }]) tone (.vinp, .vinn, .vrefp, .vrefn, .clk, .rst, .test, .bit_out,"
    puts $channel "    .ktc(model.ktc_part), .white(model.white_part), .flicker(model.flicker_part), .settling(model.settling_part));"
    puts $channel "endmodule"
    close $channel
    return $path
}

# Icarus run in its own folder; returns the record's path
proc model::simulate {folder parameters tone} {
    variable root
    file mkdir $folder
    set top [write_top [file join $folder run.sv] $parameters $tone]
    set compiled [file join $folder run.vvp]
    set record [file join $folder record.txt]
    file delete -force $compiled $record
    set sources [list [file join $root model vigrel_model.sv] [file join $root benches model_tone.sv] $top]
    if {[catch {exec iverilog -g2012 -s run -o $compiled {*}$sources 2>@1} message]} {
        error "iverilog failed: $message"
    }
    if {[catch {exec vvp -n $compiled +out=$record 2>@1} message options]} {
        error "vvp failed: $message"
    }
    set log [file join $folder vvp.log]
    set channel [open $log w]
    puts $channel $message
    close $channel
    if {[regexp -nocase {error|fatal} $message]} {
        error "vvp: $message"
    }
    return $record
}

# bits as +-1 and the four input-referred parts, one list each
proc model::read_record {path clocks} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    set columns {bits {} ktc {} white {} flicker {} settling {}}
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        set words [regexp -all -inline {\S+} $line]
        if {[llength $words] != 5 || [lindex $words 0] ni {0 1}} {
            error "$path:$number: not a record line: $line"
        }
        dict lappend columns bits [expr {[lindex $words 0] ? 1.0 : -1.0}]
        foreach name {ktc white flicker settling} word [lrange $words 1 end] {
            if {![string is double -strict $word]} {
                error "$path:$number: not a number: $word"
            }
            dict lappend columns $name [expr {double($word)}]
        }
    }
    if {$number != $clocks} {
        error "$path holds $number clocks, $clocks expected"
    }
    return $columns
}

# SNDR and the in-band rms (uV) of the bitstream's noise and of each part
proc model::analyse {columns reference tone} {
    variable rate
    variable band
    set result {}
    set bits [dict get $columns bits]
    dict set result sndr_db [spectrum::sndr_db $bits $rate $band $tone]
    lassign [spectrum::band_powers $bits $rate $band $tone] signal rest
    dict set result noise_uv [expr {sqrt($rest) * $reference * 1e6}]
    set ota {}
    foreach white [dict get $columns white] flicker [dict get $columns flicker] {
        lappend ota [expr {$white + $flicker}]
    }
    dict set columns ota $ota
    foreach name {ktc white flicker ota settling} {
        lassign [spectrum::band_powers [dict get $columns $name] $rate $band $tone] part rest
        dict set result ${name}_uv [expr {sqrt($rest) * 1e6}]
    }
    return $result
}

# Spectrum of the bitstream in dBFS for plots, scaled so that a sine's own
# bin reads its amplitude against a full-scale sine
proc model::spectrum_dbfs {bits} {
    variable rate
    set n [llength $bits]
    set power [spectrum::power $bits blackman_harris]
    set gain 0.0
    foreach weight [spectrum::window blackman_harris $n] {
        set gain [expr {$gain + $weight}]
    }
    set result {}
    for {set k 1} {$k < [llength $power]} {incr k} {
        set amplitude [expr {4.0 * [lindex $power $k] / ($gain * $gain)}]
        lappend result [expr {$k * $rate / $n}] [expr {10.0 * log10($amplitude + 1e-30)}]
    }
    return $result
}
