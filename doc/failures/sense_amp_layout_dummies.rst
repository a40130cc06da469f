Sense amplifier layout: dummies that LVS kept
=============================================

The first drawing of sense_amp (layout/sense_slice.tcl) put the dummies of the
preamplifier quad, the StrongARM input pair and the cross-coupled pair on the
ends of the active diffusion, sharing it. Each dummy had its gate on vss and
its outer diffusion tied to the inner one, so source and drain were one net,
out_n, out_p or sx_a. ``signoff run build/scratch/sense_amp.toml --only
drc,lvs`` reported 31 nfet_01v8 in the layout against 27 in the schematic,
with four more nfet gates on vss. The four were the dummy groups after
parallel merging. The check drops shorted dummies, but not these, and netgen
alone with the kit's setup file drops neither kind.

Every dummy is now a device of its own, 0.3 um from the end of the row, with
source, drain, gate and body on vss. The same run then counted the devices
alike. Since the transistors came from the kit's generator (note 'Sense
amplifier layout: transistors from the generator'), every active finger is
its own device too, so each diffusion ends 0.29 um past its gate on both sides
and the inner and outer fingers of a row see the same length of diffusion.
The gate pitch at the row ends is 0.03 um wider than inside the row.
