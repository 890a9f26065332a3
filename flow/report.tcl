# ==============================================================================
# report.tcl   Routed testctl: violations and slack at one corner
# ==============================================================================

set results $::env(FLOW_RESULTS)
set root    [file normalize [file join [file dirname [info script]] ..]]

# One report a session (drc, slow or fast), so that a corner's session loads
# only its own Liberty
set report  $::env(FLOW_REPORT)

set libraries [dict create \
    slow sg13g2_stdcell_slow_1p08V_125C.lib \
    fast sg13g2_stdcell_fast_1p32V_m40C.lib]

read_db $results/6_final.odb

# ------------------------------------------------------------------------------
# Detailed-route violations of the final design
# ------------------------------------------------------------------------------

if {$report eq "drc"} {
    drt::check_drc -output_file $results/6_final_drc.rpt
    set count ""
    foreach category [[ord::get_db_block] getMarkerCategories] {
        if {[$category getName] eq "DRC"} {
            set count [$category getMarkerCount]
        }
    }
    if {$count eq ""} {
        error "check_drc left no DRC marker category"
    }
    puts "route_violations = $count"
    exit 0
}

# ------------------------------------------------------------------------------
# Worst slack at one corner
# ------------------------------------------------------------------------------

if {![dict exists $libraries $report]} {
    error "unknown report $report"
}
read_liberty $::env(PLATFORM_DIR)/lib/[dict get $libraries $report]
read_sdc $root/flow/testctl.sdc
set_propagated_clock [all_clocks]

# Both corners read the flow's one extraction, made with the platform's
# OpenRCX rules, because the platform has no slow and fast RC rules.
read_spef $results/6_final.spef

foreach {check delay} {setup max hold min} {
    set slack [sta::worst_slack_cmd $delay]
    if {abs($slack) > 1e-3} {
        error "no constrained $check path"
    }
    puts [format "%s_slack_%s_ns = %.3f" $check $report [expr {$slack * 1e9}]]
}
