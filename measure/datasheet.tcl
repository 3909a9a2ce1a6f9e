namespace eval datasheet {
    # view of each bench's figures
    variable views {
        model_sndr model
        model_agreement {model against extracted ota1 and sc1}
        counter_bench {logic, Icarus}
        counter_flow {logic, stock flow}
        integ1_settle {extracted ota1 and sc1}
        integ1_offset {extracted ota1 and sc1}
        ota1_ac {extracted ota1}
        ota1_loop {extracted ota1}
        modulator_dc {transistors, drawn leaves extracted}
        modulator_dc_neg {transistors, drawn leaves extracted}
        modulator_levels {transistors, drawn leaves extracted}
        ota2_ac {extracted ota2}
        ota2_loop {extracted ota2}
        bias_startup schematic
        clkgen_gap schematic
        comparator_decide {extracted comparator}
        ota1_block_loop {extracted ota1, ideal bias}
        sc1_sample {extracted sc1}
        integ1_block {extracted integ1, ideal phases}
        ota2_block_loop {extracted ota2, ideal bias}
        sc2_sample {extracted sc2}
        integ2_block {extracted integ2, ideal phases}
        comparator_block {extracted comparator}
    }
}

# One CSV line into fields, with double-quoted fields that may hold commas.
proc datasheet::fields {line} {
    set fields {}
    set field ""
    set quoted 0
    foreach char [split $line ""] {
        if {$char eq "\""} {
            set quoted [expr {!$quoted}]
        } elseif {$char eq "," && !$quoted} {
            lappend fields $field
            set field ""
        } else {
            append field $char
        }
    }
    if {$quoted} {
        error "unbalanced quote in: $line"
    }
    lappend fields $field
}

# Rows of signoff's values.csv as a dict row -> list of {where value unit}.
proc datasheet::values {path} {
    set channel [open $path r]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "$path does not start with the values header"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set items [fields $line]
        if {[llength $items] != 5} {
            error "$path: not five fields in: $line"
        }
        lassign $items row where value unit
        if {![string is double -strict $value]} {
            error "$path: $value is not a number in: $line"
        }
        dict lappend rows $row [list $where $value $unit]
    }
    if {[dict size $rows] == 0} {
        error "$path holds no values"
    }
    return $rows
}

# [[spec]] blocks of a TOML file as a list of dicts with name, figure, min,
# max, unit, stretch and corners.
proc datasheet::specs {path} {
    set channel [open $path r]
    set lines [split [read $channel] \n]
    close $channel
    set specs {}
    set inside 0
    foreach line $lines {
        set line [string trim $line]
        if {[string index $line 0] eq "\["} {
            if {$inside} {
                lappend specs $current
            }
            set inside [expr {$line eq "\[\[spec\]\]"}]
            set current [dict create]
            continue
        }
        if {!$inside || ![regexp {^(\w+)\s*=\s*(.*)$} $line -> key value]} {
            continue
        }
        if {[regexp {^"(.*)"$} $value -> text]} {
            set value $text
        }
        dict set current $key $value
    }
    if {$inside} {
        lappend specs $current
    }
    return $specs
}

proc datasheet::number {value} {
    if {abs($value) >= 1e4 || (abs($value) < 1e-3 && $value != 0)} {
        return [format %.3g $value]
    }
    return [format %.4g $value]
}

proc datasheet::limit {spec} {
    set parts {}
    if {[dict exists $spec min]} {
        lappend parts "at least [dict get $spec min]"
    }
    if {[dict exists $spec max]} {
        lappend parts "at most [dict get $spec max]"
    }
    if {[dict exists $spec stretch]} {
        lappend parts "(stretch)"
    }
    join $parts " "
}

# rst table of every row: least, typical and greatest value, limit, view
# and bench. A row with no value is printed as not run.
proc datasheet::table {specs rows} {
    variable views
    set out {}
    lappend out ".. list-table::" "   :header-rows: 1" "" \
        "   * - row" "     - min" "     - typ (tt)" "     - max" "     - limit" \
        "     - unit" "     - view" "     - bench"
    foreach spec $specs {
        set name [dict get $spec name]
        set bench [lindex [split [dict get $spec figure] .] 0]
        set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
        set view [expr {[dict exists $views $bench] ? [dict get $views $bench] : "not given"}]
        if {![dict exists $rows $name]} {
            lappend out "   * - $name" "     - not run" "     -" "     -" \
                "     - [limit $spec]" "     - $unit" "     - $view" "     - $bench"
            continue
        }
        set numbers {}
        set typical "-"
        foreach entry [dict get $rows $name] {
            lassign $entry where value
            lappend numbers $value
            if {$where eq "tt"} {
                set typical [number $value]
            }
        }
        set low [number [tcl::mathfunc::min {*}$numbers]]
        set high [number [tcl::mathfunc::max {*}$numbers]]
        lappend out "   * - $name" "     - $low" "     - $typical" "     - $high" \
            "     - [limit $spec]" "     - $unit" "     - $view" "     - $bench"
    }
    join $out \n
}

# The same rows as a Markdown table.
proc datasheet::markdown {specs rows} {
    set lines [split [table $specs $rows] \n]
    set out {}
    set cells {}
    foreach line [lrange $lines 3 end] {
        if {[regexp {^   \* - (.*)$} $line -> cell]} {
            if {[llength $cells]} {
                lappend out "| [join $cells { | }] |"
            }
            set cells [list $cell]
        } elseif {[regexp {^     -\s?(.*)$} $line -> cell]} {
            lappend cells $cell
        }
    }
    lappend out "| [join $cells { | }] |"
    linsert $out 1 "|[string repeat {---|} [llength $cells]]"
}

proc datasheet::main {arguments} {
    set format rst
    if {[lindex $arguments 0] eq "--markdown"} {
        set format markdown
        set arguments [lrange $arguments 1 end]
    }
    if {[llength $arguments] < 2} {
        error "usage: datasheet.tcl ?--markdown? RUN VALUES.csv... -- CONFIG.toml..."
    }
    set run [lindex $arguments 0]
    set split [lsearch -exact $arguments --]
    if {$split < 0} {
        error "no -- between the values and the configurations"
    }
    set rows {}
    foreach path [lrange $arguments 1 [expr {$split - 1}]] {
        set rows [dict merge $rows [values $path]]
    }
    set specs {}
    foreach path [lrange $arguments [expr {$split + 1}] end] {
        lappend specs {*}[specs $path]
    }
    if {[llength $specs] == 0} {
        error "the configurations hold no rows"
    }
    if {$format eq "markdown"} {
        puts [join [markdown $specs $rows] \n]
        return
    }
    puts ".. generated by measure/datasheet.tcl from the values of $run; do not edit"
    puts ""
    puts [table $specs $rows]
}

if {[info exists argv0] && [file tail $argv0] eq "datasheet.tcl"} {
    if {[catch {datasheet::main $argv} message]} {
        puts stderr "datasheet: $message"
        exit 1
    }
}
