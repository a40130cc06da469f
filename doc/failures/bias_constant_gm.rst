Tail bias: a constant-gm reference
==================================

The tail current of the first cut follows (VDD - Vgs) / R, so it is highest at
1.98 V and lowest at 1.62 V and cold: 36.4 uA at tt, 29.3 uA at ss_cold and
43.5 uA at ff_hot. A constant-gm reference was tried in its place, so that
gm R_L, the preamplifier gain, would hold at every corner. It was a beta
multiplier with a ratio of four, unit devices of 1 um by 0.5 um, a
res_high_po_0p35 source resistor of l=95, a start-up detector and four PMOS
units into the tail diode. It was run in a copy of the tree with the wide
preamplifier pair, the unboosted switch drive and the tail switch above the
tail.

It failed in three ways.

- Mismatch. The core sets its current by a difference of about 50 mV between
  two gate voltages, so the threshold mismatch of its small devices moves the
  current of the whole die. ``signoff sim signoff/fagus.toml sa_offset --corner
  tt --samples 12`` gave tail_ua from 17.0 to 31.9 uA (sigma 4.61 uA, against
  1.2 uA for the present reference), offset sigmas of 3.82 mV at tt, 4.00 mV at
  ss_cold, 4.23 mV at sf_cold and 3.65 mV at fs_hot, and at ff_hot 2 of the 12
  runs gave no value because the trim search did not bracket the flip.
- Cold corners. The core runs in weak inversion, where its current is
  proportional to absolute temperature, while the preamplifier pair runs in
  moderate inversion. Without mismatch the pair's gm was 209 uS at tt and only
  175 uS at ss_cold and sf_cold, so the corners that set the settling lost gm.
- Start-up. The first start-up pulled its detector node up through a weak
  PMOS. The enable edge kicked that node to -0.55 V, and the weak device took
  25 ns to bring it back, so ``signoff sim signoff/fagus.toml sa_loop --corner
  ss_cold`` gave wake_ns = 58.3 against the 48 ns that the sequencer waits. A
  detector fed by a PMOS unit of the core and held low in sleep brought it to
  22 ns, but did not help the first two.

A core that would hold its current to a few percent needs devices of tens of
square microns and a separate start-up bench and row. The reference stays a
resistor into a diode, with the tail cut by the wider preamplifier pair
instead (design-failure note 'Sense amplifier: tail cut to two thirds').
