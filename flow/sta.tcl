# ----------------------------------------------------------------------------
# sta.tcl    Routed fustrim_ctrl at one Liberty corner, 5% derate
# ----------------------------------------------------------------------------

foreach name {FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC FLOW_CORNER} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        puts stderr "sta.tcl: $name is not set"
        exit 1
    }
}

# ============================================================================
# Design and parasitics
# ============================================================================

read_liberty $::env(FLOW_LIB)
read_db      $::env(FLOW_ODB)
read_spef    $::env(FLOW_SPEF)
read_sdc     $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# low reaches rst_n through the clear pins of the release chain, which
# OpenSTA leaves untimed unless its preset and clear arcs are enabled
set sta_preset_clear_arcs_enabled 1

# ============================================================================
# Reports
# ============================================================================

report_parasitic_annotation -report_unannotated

# an unconstrained endpoint would drop out of the slack unseen
if {![check_setup -verbose]} {
    puts stderr "sta.tcl: check_setup found unconstrained or unclocked logic"
    exit 1
}

report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
report_check_types -violators

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]

# with no timed path the slack reads as infinite
foreach slack [list $setup $hold] {
    if {$slack > 1e-3} {
        puts stderr "sta.tcl: no timed path at the $::env(FLOW_CORNER) corner"
        exit 1
    }
}

# ============================================================================
# Figures
# ============================================================================

puts [format "corner %s setup_slack_ns %.4f" $::env(FLOW_CORNER) [sta::time_sta_ui $setup]]
puts [format "corner %s hold_slack_ns %.4f"  $::env(FLOW_CORNER) [sta::time_sta_ui $hold]]
