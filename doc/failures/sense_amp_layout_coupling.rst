Sense amplifier layout: one-sided coupling from the auto-zero drive
===================================================================

In the first matched layout ``signoff extract build/scratch/sense_amp.toml
sense_amp`` gave gate_az 73 aF to out_n and 312 aF to out_p, and 108 aF to
plate_p against 296 aF to plate_n. gate_az switches as auto-zero opens. Its
met2 from the input band down to the keeper ran along the right edge beside
rlp, and its lane under the input band crossed the plate_n riser but not the
plate_p one. The enable line sa_en, from the enable switch to the foot gate,
crossed out_p and in_n but not their mirror images (174 aF more on out_p).

gate_az now also runs down a mirrored met2 riser on the left edge, and its
lane spans both risers; the sa_en line and its riser are mirrored about the
centre line. The same extraction then gave gate_az 276 and 275 aF to out_n and
out_p, 87.1 and 87.2 aF to in_p and in_n, and sa_en 190 and 185 aF to the
outputs.

az_b, between the two auto-zero inverters, still put 98 aF onto plate_n alone,
mostly from its met2 jog 2.6 um from the plate_n riser (erasing that riser in
a scratch copy took it to 34 aF). az_b now stays in li, from the first
inverter's output to a pad of the second inverter above its pmos, and vdd met2
shields stand between each plate riser and the inverters beside it. What
remains is 27 aF from az_b onto plate_n alone and 18 aF more from gate_az onto
plate_p than onto plate_n. The two edges run in opposite directions, so at
auto-zero release their charges add, about 80 aC between the plates, which is
under 1 mV on a data line of 100 fF or more.

The output tie xeqout stands at the centre of the input band, between the two
halves of the equalizer, and takes its gate from a fifth lane under the band.
sa_en reaches that lane by met2 risers at both side edges from the enable
line, which now runs across the width between them, so both halves see it
alike. In the drawing with the generator's transistors the same extraction
gave sa_en 125 and 92 aF onto in_p and in_n and 313 and 311 aF onto out_n and
out_p. sa_en falls at the decision, and the next auto-zero clears what it
leaves on the inputs.
