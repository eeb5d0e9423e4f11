# ==============================================================================
# corner_timing.tcl  routed controller timed at one corner
# ==============================================================================

foreach name {TIMING_ODB TIMING_SPEF TIMING_LIB TIMING_SDC} {
    if {![info exists ::env($name)] || ![file readable $::env($name)]} {
        puts stderr "corner_timing: $name is unset or unreadable"
        exit 1
    }
}

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

# Only this corner's Liberty is loaded, so no slack is mixed across corners.
read_db      $::env(TIMING_ODB)
read_liberty $::env(TIMING_LIB)
read_sdc     $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Parasitics from the flow's OpenRCX run on the platform's one rule set
read_spef    $::env(TIMING_SPEF)

# ------------------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------------------

puts "liberty $::env(TIMING_LIB)"
report_parasitic_annotation
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 3 -digits 4 -fields {slew cap fanout}
report_checks -path_delay min -group_path_count 3 -digits 4 -fields {slew cap fanout}
