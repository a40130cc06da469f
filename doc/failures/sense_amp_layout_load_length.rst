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

Each load is now one serpentine of the generator (``snake 1``), one device
with one pair of heads, which simulates as the schematic's device. The
generator's l is the length of one column, and Magic's extracted length falls
short of the columns' sum by 0.39 to 0.70 um a bend depending on the column
count, so it was set from a trial extraction: six columns of 9.752 um extract
as l=54.99, which the same run matches. Each load is 4.5 by 9.75 um and stands
beside the preamplifier quad, with both heads at the top.

Two rules came with it. The two loads' rpm layers must be 0.84 um apart, and
Magic grows rpm up to 0.46 um past the poly at the heads (rpm.2). The rpm must
stay 0.525 um from n+ diffusion (rpm.3 with nsd.5a). In the first drawing it
had also held the resistor band 0.9 um below the n tap of the vdd rail above
it.

The loads stay the generator's serpentine now that the transistors also come
from the generator. Those rows are wider, because their fingers no longer
share diffusion, so the loads stand 0.8 um further out in the 18.48 um slice.
Their inner edges are 0.975 um from the tail fingers, the nearest n+
diffusion.
