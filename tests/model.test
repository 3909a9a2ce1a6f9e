package require tcltest 2.5
namespace import -force ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure model.tcl]
set kept [file join $root tests cases]

if {![info exists ::tests_from_runner]} {
    set scratch [file join /tmp model-tests-[pid]]
    file mkdir $scratch
    configure -tmpdir $scratch
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc model_dir {name} {
    set dir [file join [temporaryDirectory] $name]
    file delete -force $dir
    file mkdir $dir
    return $dir
}

# ideal loop with a sampled-noise-free first integrator
proc ideal {} {
    dict create A1 [expr {1.0 / 3.0}] A2 0.25 B [expr {2.0 / 3.0}] SEED 1
}

proc tone {clocks cycles dbfs {test 0}} {
    dict create VREF 0.6 AMPLITUDE [expr {0.6 * 10.0 ** ($dbfs / 20.0)}] \
        CYCLES $cycles CLOCKS $clocks STARTUP 256 TEST $test
}

proc run_model {name parameters tone} {
    set record [model::simulate [model_dir $name] $parameters $tone]
    model::read_record $record [dict get $tone CLOCKS]
}

# settling law, through the package as another testbench calls it

proc settling_cases {cases} {
    set dir [model_dir settling]
    set top [file join $dir top.sv]
    set channel [open $top w]
    puts $channel "module top;"
    puts $channel "  import vigrel_settling::*;"
    puts $channel "  initial begin"
    foreach arguments $cases {
        puts $channel "    \$display(\"%.9e\", integ1_error([join $arguments {, }]));"
    }
    puts $channel "  end"
    puts $channel "endmodule"
    close $channel
    exec iverilog -g2012 -s top -o [file join $dir top.vvp] [file join $::root model vigrel_model.sv] $top
    split [string trim [exec vvp -n [file join $dir top.vvp]]] \n
}

# step, lp_step, t, tau, intercept, slew, kick
test model-settling-1 {linear, partial, full slewing and the kick against hand values} -body {
    lassign [settling_cases {
        {0.01 -0.03 100e-9 10e-9 1.2 1.4e7 0.08}
        {0.4 -1.2 100e-9 10e-9 1.2 1.4e7 0.08}
        {0.4 -1.2 20e-9 10e-9 1.2 1.4e7 0.08}
        {0.4 -1.2 100e-9 10e-9 1.2 1.4e7 0.0}
        {0.4 -1.2 10e-9 10e-9 1.2 1.4e7 0.0}
        {-0.4 1.2 20e-9 10e-9 1.2 1.4e7 0.08}
        {0.4 -1.2 100e-9 0.0 1.2 1.4e7 0.08}
    }] linear partial full partial_unkicked full_unkicked negative instant
    list [near $linear 5.447992e-7 1e-12] [near $partial 8.082246e-5 1e-10] \
        [near $full 0.216 1e-9] [near $partial_unkicked 4.071272e-5 1e-10] \
        [near $full_unkicked 0.26 1e-9] [near $negative -0.216 1e-9] [expr {$instant == 0.0}]
} -result {1 1 1 1 1 1 1}

# whole loop

test model-loop-1 {ideal loop gives the plan's 84.9 dB at -6 dBFS} -body {
    # 131072 samples, Blackman window, tone near 2 kHz, as the plan's run
    set columns [run_model ideal [ideal] [tone 131072 129 -6]]
    set sndr [spectrum::sndr_db [dict get $columns bits] 2.048e6 8e3 [expr {129 * 2.048e6 / 131072}] blackman]
    near $sndr 84.9 0.5
} -result 1

test model-noise-1 {known white variance reaches its in-band level} -body {
    # 100 nV/rtHz over 15.708 MHz: 1.5708e-7 V2 a sample, 35.03 uV in band
    set parameters [dict merge [ideal] {WHITE1 100e-9 NOISE_BW1 15.708e6 REFERRAL1 1.0}]
    set noisy [run_model white $parameters [tone 65536 64 -6]]
    set quiet [run_model quiet [ideal] [tone 65536 64 -6]]
    set result [model::analyse $noisy 0.6 2000.0]
    set floor [model::analyse $quiet 0.6 2000.0]

    set sum 0.0
    foreach value [dict get $noisy white] {
        set sum [expr {$sum + $value * $value}]
    }
    set variance [expr {$sum / 65536}]
    set added [expr {[dict get $result noise_uv] ** 2 - [dict get $floor noise_uv] ** 2}]
    list [near $variance 1.5708e-7 0.05e-7] \
        [near [expr {10 * log10($added / 35.03 ** 2)}] 0.0 1.0] \
        [near [expr {20 * log10([dict get $result white_uv] / 35.03)}] 0.0 1.0]
} -result {1 1 1}

test model-noise-2 {kT/C of Cs1 at 125 C: 4kT/Cs1 a sample} -body {
    # 4 kT / 1.5 pF at 398.15 K: 1.4658e-8 V2, 121.1 uV rms
    set parameters [dict merge [ideal] {TEMP_C 125.0 CS1 1.5e-12}]
    set columns [run_model ktc $parameters [tone 16384 16 -6]]
    set sum 0.0
    foreach value [dict get $columns ktc] {
        set sum [expr {$sum + $value * $value}]
    }
    near [expr {sqrt($sum / 16384) * 1e6}] 121.1 3.0
} -result 1

test model-noise-3 {flicker density 1 uV/rtHz at 1 kHz: 1e-9/f V2/Hz in band} -body {
    # bins of 31.25 Hz from 125 Hz to 8 kHz less the tone's nine:
    # 1e-9 V2 times the sum of 1/k over k = 4 to 256 without 60 to 68, 64.4 uV
    set parameters [dict merge [ideal] {FLICKER1 1e-6}]
    set columns [run_model flicker $parameters [tone 65536 64 -6]]
    set result [model::analyse $columns 0.6 2000.0]
    near [expr {20 * log10([dict get $result flicker_uv] / 64.4)}] 0.0 1.0
} -result 1

test model-test-mode-1 {test mode ignores the input and counts the offset} -body {
    # +10 mV of offset: mean bit 0.01/0.6, of the offset's sign
    set parameters [dict merge [ideal] {OFFSET_V 0.01}]
    set columns [run_model offset $parameters [tone 4096 4 -1 1]]
    set sum 0.0
    foreach bit [dict get $columns bits] {
        set sum [expr {$sum + $bit}]
    }
    near [expr {$sum / 4096}] 0.01667 0.002
} -result 1

test model-spectrum-1 {half-scale sine reads -6 dBFS in its bin} -body {
    set samples {}
    for {set i 0} {$i < 4096} {incr i} {
        lappend samples [expr {0.5 * sin(2.0 * acos(-1.0) * 64 * $i / 4096)}]
    }
    set peak -1000.0
    foreach {frequency dbfs} [model::spectrum_dbfs $samples] {
        if {$dbfs > $peak} {
            set peak $dbfs
            set where $frequency
        }
    }
    list [near $peak -6.02 0.05] [near $where [expr {64 * 2.048e6 / 4096}] 1e-6]
} -result {1 1}

# parameters and figures

test model-parameters-1 {garbled parameter value fails to build} -body {
    model::simulate [model_dir garbled] [dict merge [ideal] {TAU1 1.2.3e-9}] [tone 4096 4 -6]
} -returnCodes error -match glob -result {model parameter TAU1 is not a number*}

test model-parameters-2 {parameter out of range stops the model} -body {
    model::simulate [model_dir negative] [dict merge [ideal] {TAU1 10e-9 SLEW1 -1e7}] [tone 4096 4 -6]
} -returnCodes error -match glob -result {*SLEW1 = -1e+07 V/s is below 0.1 V/us*}

test model-parameters-3 {missing figure fails} -body {
    set figures {
        ota1_ac {dc_gain_db 69.6 noise_1k_nv 110 noise_1m_nv 16.9 noise_bw_mhz 24 referral 1.09}
        ota1_loop {decay_tau_ns 12 decay_intercept 1.2 slew_v_per_us 14}
        ota2_ac {dc_gain_db 73}
        model_phases {phase_loss_ns 8}
    }
    model::parameters $figures {cs1 1.5e-12 ci1 4.5e-12 cs2 3e-13 cr2 2e-13 ci2 1.2e-12} 27
} -returnCodes error -result {ota1_loop printed no kick_share}

test model-parameters-4 {garbled figure fails} -body {
    set figures {
        ota1_ac {dc_gain_db 69.6 noise_1k_nv 110 noise_1m_nv nan noise_bw_mhz 24 referral 1.09}
        ota1_loop {decay_tau_ns 12 decay_intercept 1.2 slew_v_per_us 14 kick_share 0.08 slewed_tau_ns 20 slewed_intercept -0.1}
        ota2_ac {dc_gain_db 73}
        model_phases {phase_loss_ns 8}
    }
    model::parameters $figures {cs1 1.5e-12 ci1 4.5e-12 cs2 3e-13 cr2 2e-13 ci2 1.2e-12} 27
} -returnCodes error -result {ota1_ac: noise_1m_nv is not a number: nan}

test model-parameters-5 {figures become model parameters in SI units} -body {
    set figures {
        ota1_ac {dc_gain_db 69.6 noise_1k_nv 50 noise_1m_nv 30 noise_bw_mhz 24 referral 1.09}
        ota1_loop {decay_tau_ns 12 decay_intercept 1.2 slew_v_per_us 14 kick_share 0.08 slewed_tau_ns 20 slewed_intercept -0.1}
        ota2_ac {dc_gain_db 73}
        model_phases {phase_loss_ns 8}
    }
    set parameters [model::parameters $figures {cs1 1.5e-12 ci1 4.5e-12 cs2 3e-13 cr2 2e-13 ci2 1.2e-12} 27]
    list [near [dict get $parameters A1] 0.33333 1e-5] [near [dict get $parameters B] 0.66667 1e-5] \
        [near [dict get $parameters TAU1] 12e-9 1e-15] [near [dict get $parameters SLEW1] 14e6 1] \
        [near [dict get $parameters FLICKER1] 40e-9 1e-14] [near [dict get $parameters NOISE_BW1] 24e6 1] \
        [near [dict get $parameters SLEWED_TAU1] 20e-9 1e-15]
} -result {1 1 1 1 1 1 1}

test model-parameters-6 {no post-slew fit leaves the law alone} -body {
    set figures {
        ota1_ac {dc_gain_db 69.6 noise_1k_nv 50 noise_1m_nv 30 noise_bw_mhz 24 referral 1.09}
        ota1_loop {decay_tau_ns 12 decay_intercept 1.2 slew_v_per_us 14 kick_share 0.08}
        ota2_ac {dc_gain_db 73}
        model_phases {phase_loss_ns 8}
    }
    set parameters [model::parameters $figures {cs1 1.5e-12 ci1 4.5e-12 cs2 3e-13 cr2 2e-13 ci2 1.2e-12} 27]
    list [dict get $parameters SLEWED_TAU1] [dict get $parameters SLEWED_INTERCEPT1]
} -result {0.0 0.0}

test model-parameters-7 {a garbled post-slew fit fails} -body {
    set figures {
        ota1_ac {dc_gain_db 69.6 noise_1k_nv 50 noise_1m_nv 30 noise_bw_mhz 24 referral 1.09}
        ota1_loop {decay_tau_ns 12 decay_intercept 1.2 slew_v_per_us 14 kick_share 0.08 slewed_tau_ns x slewed_intercept -0.1}
        ota2_ac {dc_gain_db 73}
        model_phases {phase_loss_ns 8}
    }
    model::parameters $figures {cs1 1.5e-12 ci1 4.5e-12 cs2 3e-13 cr2 2e-13 ci2 1.2e-12} 27
} -returnCodes error -result {ota1_loop: slewed_tau_ns is not a number: x}

test model-figures-1 {log figures, last value wins} -body {
    model::read_figures "dc_gain_db          =  6.9e+01\nnote\nreferral = 1.5\nreferral = 1.09\n"
} -result {dc_gain_db 6.9e+01 referral 1.09}

# capacitors from a netlist

proc header {{section cap_typ}} {
    set path [file join [model_dir header] header.spice]
    set channel [open $path w]
    puts $channel "* tt"
    puts $channel ".lib $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib $section"
    puts $channel ".temp 27"
    close $channel
    return $path
}

test model-capacitance-1 {Cs1 of six 250 fF units, either node order} -body {
    lassign [model::cap_constants [header]] area perimeter
    set netlist [file join $kept model_sc.spice]
    list [near [model::capacitance $netlist sc1 rp lp $area $perimeter] 1.500762e-12 1e-17] \
        [near [model::capacitance $netlist sc1 outn sp $area $perimeter] 4.502286e-12 1e-17]
} -result {1 1}

test model-capacitance-2 {missing subcircuit fails} -body {
    lassign [model::cap_constants [header]] area perimeter
    model::capacitance [file join $kept model_sc.spice] sc2 rp lp $area $perimeter
} -returnCodes error -match glob -result {*holds 0 subcircuits sc2}

test model-capacitance-3 {wcs section scales the area term} -body {
    lassign [model::cap_constants [header cap_wcs]] area perimeter
    list [near $area 1.65e-15 1e-20] [near $perimeter 40e-18 1e-22]
} -result {1 1}

test model-record-1 {short record fails} -body {
    set path [file join [model_dir record] record.txt]
    set channel [open $path w]
    puts $channel "1 0 0 0 0\n0 0 0 0 0"
    close $channel
    model::read_record $path 3
} -returnCodes error -match glob -result {*holds 2 clocks, 3 expected}

test model-record-2 {garbled record line fails} -body {
    set path [file join [model_dir record] record.txt]
    set channel [open $path w]
    puts $channel "1 0 0 0 0\nx 0 0 0 0"
    close $channel
    model::read_record $path 2
} -returnCodes error -match glob -result {*:2: not a record line*}

if {![info exists ::tests_from_runner]} {
    cleanupTests
}
