Phase drivers
=============

Sense enable late at ss_cold
----------------------------

The first sense-enable chain shared the auto-zero sizes (0.8/1.8 um into
4.0/9.0 um). In the transient of the sequencer in d_cosim driving the phase
drivers at ss_cold, sae crossed half supply 1.620 ns after the clock edge at
S + 2 ns, against the 1.6 ns that the access budget gives the sequencer and
the sae driver together. The bridge's own 100 ps edge puts the sequencer's
output 55 ps after its 1.4 ns delay, so the driver itself had to come under
0.145 ns. The chain was skewed for the rising edge: a first stage of equal
widths with a low trip point and a second stage with a 16 um pull-up. The
same run then gave 1.580 ns, and the falling edge, which has 2 ns, became
0.34 ns.

PMOS leakage at ff_hot
----------------------

The same transient at ff_hot drew 16 uA from the drivers' supply in idle and
sleep frames, where the periphery as a whole has 1 uA in standby. The kit's
pfet_01v8 at L 0.15 um leaks about 180 nA/um at 125 C and 1.98 V, against
about 1 nA/um at 0.2 um, and the off pull-ups of the output stages add up to
some 90 um. Every PMOS was moved to L 0.2 um (the sae output device to
0.18 um, to keep its edge), and the chains were checked again for order and
delay. The sleep frame then drew about 50 nA.
