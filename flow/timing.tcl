# One corner of the routed block, 5 % derate

foreach name {TYRLUX_RESULTS TYRLUX_LIBERTY TYRLUX_SDC TYRLUX_COLUMNS} {
    if {![info exists ::env($name)]} { error "$name is not set" }
}
set results $::env(TYRLUX_RESULTS)
set spef $results/6_final.spef
if {![file exists $spef]} { error "the flow wrote no $spef" }

read_liberty $::env(TYRLUX_LIBERTY)
read_db $results/6_final.odb
read_spef $spef

# Constraints as the flow ended with them, against the built tree
set ::clock_tree_built 1
read_sdc $::env(TYRLUX_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The SDC's set_load is timed right only once the SPEF is read again
read_spef $spef
report_parasitic_annotation -report_unannotated

# slang ignores -G for a parameter that the top lacks, so we count the columns
set columns 0
foreach port [all_inputs] {
    if {[regexp {^cmp(\[\d+\])?$} [get_full_name $port]]} { incr columns }
}
if {$columns != $::env(TYRLUX_COLUMNS)} {
    error "the netlist has $columns comparator inputs, not $::env(TYRLUX_COLUMNS)"
}

# Paths
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

# Layout
set cells 0
foreach inst [[ord::get_db_block] getInsts] {
    if {[[$inst getMaster] getType] eq "CORE"} { incr cells }
}

puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"
puts "cells = $cells"
puts "registers = [llength [all_registers -cells]]"
puts "antenna_violations = [check_antennas]"
