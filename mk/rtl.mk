RTL_BUILD := build/rtl

.PHONY: seq_cosim
seq_cosim: $(RTL_BUILD)/fagus_seq_cosim.vvp

$(RTL_BUILD)/fagus_seq_cosim.vvp: rtl/fagus_seq_cosim.sv rtl/fagus_seq.sv rtl/fagus_seq_delays.svh
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -I rtl -s fagus_seq_cosim -o $@ $(filter %.sv,$^)
