# One corner is loaded a session, so the clock latency of one corner never mixes into the other.
foreach library $::env(FLOW_LIBERTY) {
    read_liberty $library
}
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# FIGURES
puts "timing corner $::env(FLOW_CORNER)"
report_parasitic_annotation
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# PATHS FOR THE LOG
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -max_fanout -violators
