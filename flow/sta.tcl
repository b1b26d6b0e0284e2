# the routed block at one corner alone, since one session with both corners mixes a generated
# clock's latency between them
read_db $::env(RESULTS_DIR)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(RESULTS_DIR)/6_final.sdc
read_spef $::env(RESULTS_DIR)/6_final.spef

puts "corner $::env(CORNER)"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

set registers [llength [all_registers -cells]]
set clocked [llength [all_registers -cells -clock [all_clocks]]]
puts "registers $registers"
puts "unclocked_registers [expr {$registers - $clocked}]"
puts "antenna_violations [check_antennas]"

report_clock_properties
check_setup -verbose -generated_clocks -loops -no_clock
report_checks -path_delay max -group_path_count 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -fields {slew cap}
report_check_types -max_slew -max_capacitance -max_fanout -violators
