Sense amplifier layout: dummies that LVS kept
=============================================

The first drawing of sense_amp (layout/amp.tcl) put the dummies of the
preamplifier quad, the StrongARM input pair and the cross-coupled pair on the
ends of the active diffusion, sharing it. Each dummy had its gate on vss and
its outer diffusion tied to the inner one, so source and drain were one net,
out_n, out_p or sx_a. ``signoff run build/scratch/sense_amp.toml --only
drc,lvs`` reported 31 nfet_01v8 in the layout against 27 in the schematic,
with four more nfet gates on vss. The four were the dummy groups after
parallel merging. The check drops shorted dummies, but not these, and netgen
alone with the kit's setup file drops neither kind.

Every dummy is now a finger on its own island, 0.3 um from the end of the
active diffusion, with source, drain, gate and body on vss. The same run then
counted the devices alike. The price is the dummies' diffusion: the outer
active fingers now end 0.29 um past their gate, as the inner ones do on the
far side of their shared contact, instead of continuing into a dummy. The gate
pitch at the row ends is 0.3 um wider than inside the row.
