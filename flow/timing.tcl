# Sign-off timing of the routed jw_ctrl at one corner, 5 % derate
set corner $::env(CORNER_NAME)
set results $::env(RESULTS)
set root $::env(JEWIL_ROOT)

# libraries of this corner alone
foreach lib $::env(LIB_FILES) {
    read_liberty $lib
}
read_db $results/6_final.odb

# the logic's own constraints and a derate of our own, whatever the flow was given
read_sdc $root/rtl/jw_ctrl.sdc
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]
if {![file exists $results/6_final.spef]} {
    error "no 6_final.spef: the routed parasitics are missing"
}
read_spef $results/6_final.spef
set sta_recovery_removal_checks_enabled 1

# logic cells, without taps and fillers
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    set master [$inst getMaster]
    if {[$master isFiller] || [$master getType] in {CORE_SPACER CORE_WELLTAP}} {
        continue
    }
    incr cells
}

report_units
puts "corner $corner"
puts "cells $cells"
puts "setup_slack [worst_slack -max]"
puts "hold_slack [worst_slack -min]"

# the constrained crossings, each its worst path
puts "\n== stop"
report_checks -path_delay max -to [get_ports stop] -format full_clock_expanded
puts "\n== gray crossing"
report_checks -path_delay max -from [get_clocks div_out] -to [get_clocks clk_ref] -format full_clock_expanded
puts "\n== bb_late"
report_checks -path_delay max -from [get_ports bb_late] -format full_clock_expanded
report_checks -path_delay min -from [get_ports bb_late] -format full_clock_expanded
puts "\n== recovery"
report_checks -path_delay max -to [all_registers -async_pins] -format full_clock_expanded
puts "\n== setup"
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded
puts "\n== hold"
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded
puts "\n== checks"
check_setup -verbose
