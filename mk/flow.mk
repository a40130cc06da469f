SEQ_FLOW := build/seq_flow

.PHONY: seq-flow
seq-flow: $(SEQ_FLOW)/done

# the run folder is emptied and rebuilt whenever the RTL or the flow's files change
$(SEQ_FLOW)/done: rtl/fagus_seq.sv $(wildcard flow/*)
	flow/seq_flow.sh $(SEQ_FLOW)
