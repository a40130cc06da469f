Sense amplifier layout: load resistor segments
==============================================

The preamplifier loads xrln and xrlp (res_high_po_0p35, l=55) were first drawn
as nine straight segments of the kit's generator each, joined in met1. Each
segment carries the model's end resistance of 590 ohm, so nine segments of
55/9 um simulate 4.7 kohm (7.6 %) above the schematic's 61.8 kohm, which
would move the auto-zero point and the tail ratio. Segments shortened to
5.64 um, so that the extracted sum matched the schematic's resistance, were
refused by ``signoff run build/scratch/sense_amp.toml --only drc,lvs``:
"xrln is res_high_po W=0.35 L=55 in the schematic and W=0.35 L=50.76 in the
layout". The check compares the summed length after series merging, within
1 %.

Each load is now one serpentine of the generator (``snake 1``, nine columns of
6.458 um), one device with one pair of heads. Magic extracts it as l=55.02,
which the same run matches, and it simulates as the schematic's device. It is
6.99 by 6.46 um against 6.99 by 10.43 um for the segments.

Two rules came with it. The two loads' rpm layers must be 0.84 um apart, and
Magic grows rpm up to 0.46 um past the poly at the heads, so the loads stand
1.8 um apart about the centre line (rpm.2). The rpm must also stay 0.525 um
from the n+ tap of the vdd rail above (rpm.3 with nsd.5a).
