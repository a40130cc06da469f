Sequencer start-up in d_cosim
=============================

``signoff sim signoff/fagus.toml macro_standby --corner ff_hot`` gave no value:
ngspice printed "Error: time reversal (1.4e-09->1.382e-09) in Icarus Shim VPI"
three times. The wrapper delays every sequencer output by 1.4 ns, so all 20
outputs stayed unknown until 1.4 ns and then left half supply together. The
analog step across that edge was rejected after the Verilog time had already
reached 1.4 ns, and the shim reports a step back in time as an error.

The wrapper now passes the reset values at time zero without the delay, so no
output starts unknown. The same run then gave standby_ua = 19.4 with no error.
