source [file join [file dirname [file dirname [file normalize [info script]]]] measure model.tcl]

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc main {arguments} {
    set options {--clocks 65536 --level -6}
    foreach {name value} $arguments {
        if {![dict exists $options $name] || $value eq ""} {
            error "usage: model_sndr.tcl ?--clocks N? ?--level DBFS?"
        }
        dict set options $name $value
    }
    set clocks [dict get $options --clocks]
    set level [dict get $options --level]
    if {![string is integer -strict $clocks] || $clocks < 4096 || $clocks & ($clocks - 1)} {
        error "--clocks must be a power of two of at least 4096"
    }
    if {![string is double -strict $level] || $level > 0} {
        error "--level must be a number of dBFS at most 0"
    }
    set folder [setting SIGNOFF_DIR]
    set header [setting SIGNOFF_HEADER]
    set netlist [setting SIGNOFF_NETLIST]
    set temperature [setting SIGNOFF_TEMP]
    set reference [setting SIGNOFF_VREF]

    # block benches
    set figures {}
    foreach name {ota1_ac ota1_loop ota2_ac model_phases} {
        dict set figures $name [model::bench_deck $name $folder]
    }
    dict set figures ota1_loop [dict merge [dict get $figures ota1_loop] [model::run_post ota1_loop loop $folder]]

    # capacitors of sc1 and sc2
    lassign [model::cap_constants $header] area perimeter
    set capacitors [dict create \
        cs1 [model::capacitance $netlist sc1 rp lp $area $perimeter] \
        ci1 [model::capacitance $netlist sc1 sp outn $area $perimeter] \
        cs2 [model::capacitance $netlist sc2 rp lp $area $perimeter] \
        cr2 [model::capacitance $netlist sc2 rp lrp $area $perimeter] \
        ci2 [model::capacitance $netlist sc2 sp out2n $area $perimeter]]
    set parameters [model::parameters $figures $capacitors $temperature]
    dict set parameters SEED 1
    set channel [open [file join $folder parameters.txt] w]
    dict for {name value} $parameters {
        puts $channel "$name $value"
    }
    close $channel

    # the tone, coherent over the record
    set cycles [expr {$clocks / 1024}]
    set tone_hz [expr {$cycles * $model::rate / $clocks}]
    set amplitude [expr {$reference * 10.0 ** ($level / 20.0)}]
    set tone [dict create VREF $reference AMPLITUDE $amplitude CYCLES $cycles CLOCKS $clocks STARTUP 256]

    set record [model::simulate [file join $folder model] $parameters $tone]
    set columns [model::read_record $record $clocks]
    set result [model::analyse $columns $reference $tone_hz]
    set quantization [model::simulate [file join $folder quantization] [model::quantization_only $parameters] $tone]
    set alone [model::analyse [model::read_record $quantization $clocks] $reference $tone_hz]

    set channel [open [file join $folder spectrum.txt] w]
    foreach {frequency dbfs} [model::spectrum_dbfs [dict get $columns bits]] {
        puts $channel [format "%.6g %.4f" $frequency $dbfs]
    }
    close $channel

    figure sndr_db [dict get $result sndr_db]
    figure noise_inband_uv [dict get $result noise_uv]
    figure quantization_uv [dict get $alone noise_uv]
    figure quantization_sndr_db [dict get $alone sndr_db]
    set rest [expr {[dict get $result noise_uv] ** 2 - [dict get $result ktc_uv] ** 2
        - [dict get $result ota_uv] ** 2 - [dict get $result settling_uv] ** 2}]
    figure quantization_in_run_uv [expr {sqrt(max($rest, 0.0))}]
    figure ktc_uv [dict get $result ktc_uv]
    figure ota_noise_uv [dict get $result ota_uv]
    figure ota_white_uv [dict get $result white_uv]
    figure ota_flicker_uv [dict get $result flicker_uv]
    figure settling_uv [dict get $result settling_uv]
    if {[dict get $parameters SLEWED_TAU1] > 0.0} {
        figure slewed_branch 1
    } else {
        puts "note: ota1_loop gave no post-slew fit, so the law alone settles every packet"
        figure slewed_branch 0
    }
    figure a1 [dict get $parameters A1]
    figure cs1_pf [expr {[dict get $parameters CS1] * 1e12}]
    figure tau1_ns [expr {[dict get $parameters TAU1] * 1e9}]
    figure phase_loss_ns [expr {[dict get $parameters PHASE_LOSS] * 1e9}]
}

if {[catch {main $argv} message]} {
    puts stderr "model_sndr: $message"
    exit 1
}
