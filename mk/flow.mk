SEQ_FLOW := build/seq_flow
SEQ_DELAYS := build/seq_delays

.PHONY: seq-flow seq-delays
seq-flow: $(SEQ_FLOW)/done

# the run folder is emptied and rebuilt whenever the RTL or the flow's files change
$(SEQ_FLOW)/done: rtl/fagus_seq.sv $(wildcard flow/*)
	flow/seq_flow.sh $(SEQ_FLOW)

# Each output's delay for the co-simulation and phase_timing, from the routed
# sequencer at ss_cold, and the macro_pattern time points that follow them.
# At 2 ns the sequencer misses setup there and never leaves its wake wait, so
# this run clocks it at 4 ns, which moves no clock-to-output delay.
seq-delays: seq-flow
	@mkdir -p $(SEQ_DELAYS)
	sed '/^\[\[bench\]\]/,$$d' signoff/fagus.toml > $(SEQ_DELAYS)/delays.toml
	printf '[[bench]]\nname = "seq_delays"\ncommand = "python3 benches/seq_power.py $(SEQ_FLOW) --period-ns 4"\nminutes = 20\n' >> $(SEQ_DELAYS)/delays.toml
	$(SIGNOFF) sim $(SEQ_DELAYS)/delays.toml seq_delays --corner ss_cold --out $(SEQ_DELAYS)/run
	$(PYTHON) scripts/gen_seq_delays.py $(SEQ_DELAYS)/run/spec/seq_delays/ss_cold/command.log
	$(PYTHON) scripts/gen_pattern.py
