source [file join $::env(COUNTER_ROOT) flow figures.tcl]

set platform [file join $::env(FLOW_HOME) platforms ihp-sg13g2]
set rules [file join $platform rcx_patterns.rules]
set spef_dir [file dirname $::env(COUNTER_FIGURES)]

define_corners slow fast
read_liberty -corner slow [file join $platform lib sg13g2_stdcell_slow_1p08V_125C.lib]
read_liberty -corner fast [file join $platform lib sg13g2_stdcell_fast_1p32V_m40C.lib]
read_db $::env(COUNTER_ODB)
read_sdc [file join $::env(COUNTER_ROOT) flow offset_counter.sdc]
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# parasitics: the flow's single rule set, scaled 11 % up for the slow corner
# and 11 % down for the fast one, because the kit gives no corner rules
define_process_corner -ext_model_index 0 X
foreach {corner scale} {slow 1.11 fast 0.89} {
    extract_parasitics -ext_model_file $rules
    adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
    set spef [file join $spef_dir $corner.spef]
    write_spef $spef
    read_spef -corner $corner $spef
}

set figures {}
foreach corner {slow fast} {
    dict set figures setup_$corner [sta::worst_slack -corner $corner -max]
    dict set figures hold_$corner [sta::worst_slack -corner $corner -min]
}
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner
    report_checks -path_delay min -corner $corner
}

# area and the detailed router's markers
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set core [$block getCoreArea]
dict set figures die_area_um2 [expr {double([$die dx]) * [$die dy] / $dbu / $dbu}]
dict set figures core_area_um2 [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]
set cell_area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE"} {
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
    }
}
dict set figures cell_area_um2 $cell_area

# the router leaves a DRC category in the database even when it is empty
set category [$block findMarkerCategory DRC]
if {$category eq "NULL" || $category eq ""} {
    error "the routed database holds no DRC markers from the detailed router"
}
dict set figures router_markers [$category getMarkerCount]

set out [open $::env(COUNTER_FIGURES) w]
dict for {name value} $figures {
    puts $out "$name $value"
}
close $out
