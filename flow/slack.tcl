# one corner alone, with the flow's routed parasitics
read_liberty $::env(LIBERTY)
read_db $::env(RESULTS)/6_final.odb
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $::env(RESULTS)/6_final.spef
report_checks -path_delay max -format full_clock_expanded -fields {slew cap}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
