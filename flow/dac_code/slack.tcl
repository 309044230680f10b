# ============================================================================
# flow/dac_code/slack.tcl : worst slack of the routed register, one corner
# ============================================================================

read_liberty $::env(DAC_LIBERTY)
read_db      $::env(DAC_ODB)
read_sdc     $::env(DAC_SDC)
set_propagated_clock [all_clocks]
read_spef    $::env(DAC_SPEF)

# ----------------------------------------------------------------------------
# Reports
# ----------------------------------------------------------------------------

foreach library [get_libs *] {
    puts "liberty [get_name $library]"
}
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
