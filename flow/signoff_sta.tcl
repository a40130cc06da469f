# The routed sequencer at one kit corner, with the flow's extracted wiring,
# the project's own constraints and the 5% derate. The flow's last report
# mixes its two corners, so each corner is timed here in a session of its own.
set results $::env(SEQ_RESULTS)
set corner $::env(SEQ_CORNER)

read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib
read_verilog $results/6_final.v
link_design fagus_seq
read_sdc $::env(SEQ_FLOW_DIR)/constraint.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# unconstrained endpoints, loops and limits
check_setup -verbose -unconstrained_endpoints -loops -generated_clocks
report_check_types -max_slew -max_capacitance -violators

report_checks -path_delay max -group_path_count 10 -format end
report_checks -path_delay min -group_path_count 10 -format end
report_checks -path_delay max -fields {fanout cap slew}
report_checks -path_delay min -fields {fanout cap slew}

puts "seq_sta corner $corner"
puts "seq_sta setup_ns [format %.4f [sta::worst_slack -max]]"
puts "seq_sta hold_ns [format %.4f [sta::worst_slack -min]]"
puts "seq_sta slew_violations [sta::max_slew_violation_count]"
puts "seq_sta capacitance_violations [sta::max_capacitance_violation_count]"
