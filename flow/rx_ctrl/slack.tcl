# Routed rx_ctrl at one library corner

foreach name {CTRL_LIB CTRL_RESULTS CTRL_SDC} {
    if {![info exists ::env($name)]} {
        puts stderr "slack.tcl: $name is not set"
        exit 1
    }
}

read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_RESULTS)/6_final.odb
read_sdc $::env(CTRL_SDC)
set_propagated_clock [all_clocks]

# The flow extracts once, with typical rules, so both corners take that SPEF
read_spef $::env(CTRL_RESULTS)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded

# count the cells other than fill
set block [ord::get_db_block]
set cells 0
set registers 0
foreach instance [$block getInsts] {
    set master [[$instance getMaster] getName]
    if {[string match sg13g2_fill_* $master]} {
        continue
    }
    incr cells
    if {[string match sg13g2_df* $master]} {
        incr registers
    }
}
set die [$block getDieArea]
puts [format "cells: %d, of which %d flip-flops; die %.2f x %.2f um" $cells $registers \
    [ord::dbu_to_microns [$die dx]] [ord::dbu_to_microns [$die dy]]]
