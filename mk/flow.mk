SEQ_FLOW := build/seq_flow

.PHONY: seq-flow seq-delays
seq-flow: $(SEQ_FLOW)/done

# the run folder is emptied and rebuilt whenever the RTL or the flow's files change
$(SEQ_FLOW)/done: rtl/fagus_seq.sv $(wildcard flow/*)
	flow/seq_flow.sh $(SEQ_FLOW)

# each output's delay for the co-simulation and phase_timing, from seq_power at
# ss_cold, and the macro_pattern time points that follow them
seq-delays: seq-flow
	$(SIGNOFF) sim signoff/fagus.toml seq_power --corner ss_cold --out build/seq_delays
	$(PYTHON) scripts/gen_seq_delays.py build/seq_delays/spec/seq_power/ss_cold/command.log
	$(PYTHON) scripts/gen_pattern.py
