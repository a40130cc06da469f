Sense amplifier: auto-zero settling held up by the column
=========================================================

``signoff sim signoff/fagus.toml sa_loop --corner ss_cold`` closed the auto-zero loop on an
input difference of 20 mV and took 2.9 ns to store it to 1%, against a 2 ns auto-zero period.
The loop itself crossed unity gain near 1 GHz with about 100 degrees of margin, and forcing the
switch gates to 0 V, -0.14 V or -0.5 V gave the same 2.85 ns. The new difference across the
coupling caps has to be fed from the data lines, so it relaxed through the precharge, mux and
isolation resistance with a time constant of about 0.55 ns.

A PMOS equalizer between the two bottom plates, on while auto-zero is closed, lets the two caps
trade that charge directly. The time constant fell to about 0.37 ns and the same run printed
az_settle_ns = 2.35 at ss_cold and 1.83 at tt. The equalizer opens with the auto-zero switches, so
its charge injection is part of the offset measured by sa_offset.
