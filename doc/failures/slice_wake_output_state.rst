Wake bench: output state before the read
========================================

The first slice_wake deck read a stored 1 and counted an error only when q was
low after the read, but it never set the output latch before the read. The
latch took whatever state the operating point gave it, so an amplifier that
never fired could still have scored, the fault that the serpentine march guards
against in macro_pattern. Nothing showed it failing; it was found by reading
the deck.

The deck now starts the output latch holding 0 and counts an error when q is
not low 0.1 ns before sense enable or not high at the end of the frame.
``signoff sim signoff/fagus.toml slice_wake --corner tt`` then printed
q_before = 3.5e-07 V, q_read = 1.8 V, wake_errors = 0 and wake_split_mv = 24.003.
