# Worst slack at one corner

# Load the routed block with this corner's Liberty alone
read_liberty $::env(HEALTH_LIB)
read_db $::env(HEALTH_RESULTS)/6_final.odb
read_sdc $::env(HEALTH_RESULTS)/6_final.sdc
read_spef $::env(HEALTH_RESULTS)/6_final.spef

# Report both checks for run.py to parse
puts "slack setup [sta::worst_slack -max]"
puts "slack hold [sta::worst_slack -min]"
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
