# ---------------------------------------------------------------------------
# timing.tcl    routed timing and checks at one corner
# ---------------------------------------------------------------------------
# Run by run.py in its own openroad session for each corner, so only that
# corner's Liberty is loaded when the slack is read.

foreach name {LIBERTY FINAL_ODB SEQUENCER_SDC RCX_RULES CORNER_SPEF CORNER_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "timing.tcl: $name is not set"
    }
}

read_liberty $::env(LIBERTY)
read_db      $::env(FINAL_ODB)

set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)

# ---------------------------------------------------------------------------
# Parasitics
# ---------------------------------------------------------------------------
# The extractor fills the database only, so its result reaches the timer as
# a SPEF. The loads of the constraints are set by then, as they must be.

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $::env(CORNER_SPEF)
read_spef  $::env(CORNER_SPEF)
report_parasitic_annotation

# ---------------------------------------------------------------------------
# Slack
# ---------------------------------------------------------------------------

check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3

set setup [sta::time_sta_ui [sta::worst_slack_cmd max]]
set hold  [sta::time_sta_ui [sta::worst_slack_cmd min]]

# ---------------------------------------------------------------------------
# Antennas and size
# ---------------------------------------------------------------------------

set antennas [check_antennas]

set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set die [$block getDieArea]
set cells 0
set registers 0
set area 0.0
set connected 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] >= 2} { incr connected }
}
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    incr cells
    set area [expr {$area + double([$master getWidth]) * [$master getHeight] / ($micron * $micron)}]
    if {[$master isSequential]} { incr registers }
}

set report [open $::env(CORNER_REPORT) w]
puts $report "setup_slack_ns $setup"
puts $report "hold_slack_ns $hold"
puts $report "antenna_nets $antennas"
puts $report "die_width_um [expr {double([$die dx]) / $micron}]"
puts $report "die_height_um [expr {double([$die dy]) / $micron}]"
puts $report "cells $cells"
puts $report "registers $registers"
puts $report "cell_area_um2 $area"
puts $report "connected_nets $connected"
close $report
