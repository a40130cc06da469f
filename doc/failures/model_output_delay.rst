Model output delay timed after a near-balanced decision
=======================================================

The first version of model_check took the model's rising output delay (q_rise_ns) as the median
over the offset search's runs that decided 1. On a die whose offset lies below the search's
first split, only the run nearest the flip decides 1, and its slow decision also slows the edge
of the decision buffer, so the output path was timed late. ``signoff sim signoff/fagus.toml
model_check --corner ff_hot --samples 2`` gave sae_to_q_error_pct = 18.48 at sample 1 (model
0.581 ns against 0.490 ns on the transistors), with q_rise_ns = 0.345 where a clear decision
gives about 0.29 ns. At ss_cold the one run that decided 1 at sample 1 did not reach q before
the end of its transient, and the bench stopped.

The parameter deck now adds a ninth run at the top of the search's range, about 58 mV at tt,
which decides 1 clearly. q_rise_ns is taken from the clearest decision of 1, and the run also
adds a large input to the latch's fit. The same command then gave 7.26 % at ff_hot sample 1,
and ss_cold ran at both samples.
