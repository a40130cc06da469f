RTL_BUILD := build/rtl

.PHONY: seq_cosim seq_bench seq-bench-run
seq_cosim: $(RTL_BUILD)/fagus_seq_cosim.vvp

$(RTL_BUILD)/fagus_seq_cosim.vvp: rtl/fagus_seq_cosim.sv rtl/fagus_seq.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s fagus_seq_cosim -o $@ $^

# self-checking sequencer bench around the model
seq_bench: $(RTL_BUILD)/seq_bench.vvp

$(RTL_BUILD)/seq_bench.vvp: benches/seq_bench.sv rtl/fagus_seq.sv model/fagus_model.sv
	@mkdir -p $(RTL_BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s seq_bench -o $@ $^

# prints failures and reset_unknowns, as signoff reads them
seq-bench-run: $(RTL_BUILD)/seq_bench.vvp
	vvp -n $<
