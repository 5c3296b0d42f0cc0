# Final timing of the routed controller at slow and fast, one figure a line

source [file join [file dirname [info script]] reports.tcl]

# libraries and routed design
define_corners slow fast
foreach corner {slow fast} {
    foreach lib $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $lib
    }
}
set results $::env(RESULTS_DIR)
foreach name {6_final.odb 6_final.sdc 6_final.spef} {
    if { ![file readable $results/$name] } { fail "missing $results/$name" }
}
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

puts "route_violations = [route_violations [read_text $::env(LOG_DIR)/5_2_route.log]]"

set clocks [get_clocks divclk]
if { [llength $clocks] != 1 } { fail "no clock divclk in the final constraints" }
puts "clock_period_ps = [format %.1f [get_property $clocks period]]"
puts "derate_pct = [derate_pct [read_text $results/6_final.sdc]]"

foreach corner {slow fast} {
    puts "setup_slack_${corner}_ps = [format %.2f [worst_slack -corner $corner -max]]"
    puts "hold_slack_${corner}_ps = [format %.2f [worst_slack -corner $corner -min]]"
}

# die and logic cell area, fill, taps and ties left out
set block [ord::get_db_block]
set dbu [[ord::get_db_tech] getDbUnitsPerMicron]
set die [$block getDieArea]
puts "die_area_um2 = [format %.1f [expr { double([$die dx]) * [$die dy] / ($dbu * $dbu) }]]"
set cell_area 0.0
set cells 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if { [$master getType] eq "CORE" } {
        set cell_area [expr { $cell_area + double([$master getWidth]) * [$master getHeight] / ($dbu * $dbu) }]
        incr cells
    }
}
puts "cell_area_um2 = [format %.1f $cell_area]"
puts "cells = $cells"
