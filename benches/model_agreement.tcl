set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root measure agreement.tcl]
source [file join $root measure model.tcl]

# shares of the step that the cuts aim at, and the drift margin
set aims {5e-3 1e-3 2e-4}
set drift_margin 30.0

proc setting {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc number {name} {
    set value [setting $name]
    if {![string is double -strict $value]} {
        error "$name is not a number: $value"
    }
    return $value
}

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ota1_loop as the sign-off runs it: its deck, then its post script
proc loop_figures {folder} {
    set figures [dict merge [model::bench_deck ota1_loop $folder] [model::run_post ota1_loop loop $folder]]
    model::require_names $figures ota1_loop {decay_tau_ns decay_intercept slew_v_per_us kick_share slewed_tau_ns slewed_intercept}
}

# integ1_settle's circuit with its own control section left out
proc integ1_circuit {} {
    set text [model::read_text [file join $::root benches integ1_settle.sp]]
    set lines [split $text \n]
    set body {}
    foreach line [lrange $lines 1 end] {
        if {[string match -nocase .control* $line]} {
            break
        }
        if {[regexp -nocase {^\.include\s+(\S+)} $line -> path] && [file pathtype $path] eq "relative"} {
            set line ".include \"[file join $::root $path]\""
        }
        lappend body $line
    }
    if {[llength $body] == [llength $lines] - 1} {
        error "integ1_settle.sp has no control section"
    }
    join $body \n
}

# integ1 with phi2 lasting each low time of lows; each run writes time, clk,
# p2, dn, dp and v1 to phase_K.txt
proc integ1_runs {folder lows} {
    set control ".control\nset wr_singlescale\nset wr_vecnames\n"
    set k 0
    foreach low $lows {
        set stop [expr {488.28125e-9 / 2.0 + $low + 20e-9}]
        append control "alterparam tlow = $low\nreset\n"
        append control "save clk p2 dn dp v1p v1n\n"
        append control "tran 1n $stop 0 2n\n"
        append control "let v1 = v(v1p) - v(v1n)\n"
        append control "wrdata phase_$k.txt v(clk) v(p2) v(dn) v(dp) v1\n"
        incr k
    }
    append control ".endc\n.end\n"
    model::run_deck $folder "first integrator with its integration phase cut short" "[integ1_circuit]\n$control"
    set runs {}
    for {set k 0} {$k < [llength $lows]} {incr k} {
        lappend runs [agreement::phase [wrdata::read [file join $folder phase_$k.txt] 6]]
    }
    return $runs
}

# the model's error share at each time, from its own function in Icarus
proc model_shares {folder parameters times} {
    file mkdir $folder
    set list [file join $folder times.txt]
    write_text $list "[join $times \n]\n"
    set binary [file join $folder model.vvp]
    if {![file exists $binary]} {
        if {[catch {exec iverilog -g2012 -o $binary [file join $::root model vigrel_model.sv] \
                [file join $::root benches model_agreement.sv] 2>@1} message]} {
            error "iverilog: $message"
        }
    }
    set arguments [list +times=$list]
    dict for {name value} $parameters {
        lappend arguments +$name=$value
    }
    if {[catch {exec vvp -n $binary {*}$arguments 2>@1} output]} {
        error "vvp: $output"
    }
    set shares {}
    foreach line [split $output \n] {
        if {[regexp {^point (\S+) (\S+)$} $line -> time share]} {
            lappend shares $share
        } elseif {[regexp -nocase {error} $line]} {
            error "model: $line"
        }
    }
    if {[llength $shares] != [llength $times] || ![string match *done* $output]} {
        error "model gave [llength $shares] points for [llength $times] times"
    }
    return $shares
}

proc main {} {
    set folder [setting SIGNOFF_DIR]
    set reference [number SIGNOFF_VREF]
    set tclk 488.28125e-9

    set loop [loop_figures $folder]
    foreach name [dict keys $loop] {
        figure loop_$name [dict get $loop $name]
    }

    # long phase: the final value, and the delays from the clock edges to the
    # packet. The drift is read from 0.5 us into the phase to 5 ns before its
    # end, because the opening switches move v1 at p2's fall.
    set long_low 2e-6
    set long [lindex [integ1_runs [file join $folder long] [list $long_low]] 0]
    set start [dict get $long start]
    set final [dict get $long end]
    set step [expr {$final - $start}]
    if {abs($step) < 0.1} {
        error "the packet steps v1 by only $step V"
    }
    set dac [dict get $long dac]
    set settled [agreement::value_at $long [expr {[dict get $long fall] - 5e-9}]]
    set drift [expr {abs($settled - [agreement::value_at $long [expr {$dac + 0.5e-6}]]) / abs($step)}]
    set lead [expr {$dac - [dict get $long clock_fall]}]
    set lag [expr {[dict get $long fall] - [dict get $long clock_rise]}]
    set edge [expr {[dict get $long clock_rise] - [dict get $long clock_fall] - $long_low}]

    # the packet's left plates go from the input (+0.6 V) to the opposite reference
    set parameters [dict create step $step lp_step [expr {-($reference + 0.6) * ($step > 0 ? 1 : -1)}] \
        tau [expr {[dict get $loop decay_tau_ns] * 1e-9}] intercept [dict get $loop decay_intercept] \
        slew [expr {[dict get $loop slew_v_per_us] * 1e6}] kick [dict get $loop kick_share] \
        slewed_tau [expr {[dict get $loop slewed_tau_ns] * 1e-9}] \
        slewed_intercept [dict get $loop slewed_intercept] full_lp_step [expr {2.0 * $reference}]]

    # cuts where the model's own error crosses each aim, read on a 0.1 ns grid
    set grid {}
    for {set k 1} {$k <= 4000} {incr k} {
        lappend grid [expr {$k * 0.1e-9}]
    }
    set predicted [model_shares [file join $folder model] $parameters $grid]
    set lows {}
    foreach aim $::aims {
        lappend lows [expr {[agreement::cut_time $grid $predicted $aim] + $lead - $lag - $edge}]
    }

    # cut runs, then the model at each run's own integration time
    set runs [integ1_runs [file join $folder cuts] $lows]
    set times {}
    foreach run $runs {
        lappend times [expr {[dict get $run fall] - [dict get $run dac]}]
    }
    set nominal [expr {$tclk / 2.0 - 1e-9 + $edge + $lag - $lead}]
    set shares [model_shares [file join $folder model] $parameters [concat $times [list $nominal]]]

    figure step_v $step
    figure long_drift $drift
    set points {}
    foreach run $runs model [lrange $shares 0 end-1] {
        lappend points [list [expr {($final - [dict get $run end]) / $step}] $model]
    }
    lassign [agreement::compare $points $drift $::drift_margin] verdicts worst
    set k 0
    foreach point $points time $times verdict $verdicts {
        incr k
        lassign $point extracted model
        lassign $verdict disagreement counted
        figure cut${k}_ns [expr {$time * 1e9}]
        figure cut${k}_extracted $extracted
        figure cut${k}_model $model
        if {$counted} {
            figure cut${k}_disagreement_pct $disagreement
        } else {
            puts [format "note: cut %d left out, its extracted error %.3g is within %g times the long-phase drift %.3g" \
                $k $extracted $::drift_margin $drift]
        }
    }
    figure full_ns [expr {$nominal * 1e9}]
    figure full_model [lindex $shares end]
    puts [format "note: the full phase (%.1f ns) is left out, the model gives %.3g of the step and the long phase drifts by %.3g" \
        [expr {$nominal * 1e9}] [lindex $shares end] $drift]
    if {$worst eq ""} {
        error "no cut resolves the extracted error above $::drift_margin times the drift"
    }
    figure settling_agreement_pct $worst
}

if {[catch {main} message]} {
    puts stderr "model_agreement: $message"
    exit 1
}
