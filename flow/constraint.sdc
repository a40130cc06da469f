current_design fagus_seq

set period 2.0
create_clock -name clk -period $period [get_ports clk]
set_input_transition 0.1 [get_ports clk]

# host pins
# The host changes its pins 0.5 ns after an edge and holds them until the
# next one, so they are set up 1.5 ns ahead of it.
set host [list slp cen_n wen_n {a[*]} {d[*]}]
set_input_delay 0.5 -clock clk [get_ports $host]
set_input_transition 0.1 [get_ports $host]

# rst_n clears the synchroniser at any time and is released through it
set_input_transition 0.1 [get_ports rst_n]
set_false_path -from [get_ports rst_n]

# every output is due 1.4 ns after the edge, the co-simulation's budget
set_output_delay [expr {$period - 1.4}] -clock clk [all_outputs]
source $::env(SEQ_OUTPUT_LOADS)

source $::env(SEQ_DERATE)
