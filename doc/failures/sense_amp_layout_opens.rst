Sense amplifier layout: opens found by LVS
==========================================

After the dummies were fixed (note 'Sense amplifier layout: dummies that LVS
kept'), ``signoff run build/scratch/sense_amp.toml --only drc,lvs`` reported
42 nets in the layout against 37, with s_a, gate_az and sa_en each in two
pieces. All three were slips in the script:

- the StrongARM channel's route list named the met2 drops to the decision
  buffers and to the logic's sa_en track as places for a via, but the routing
  loop drew vias only for li stubs, so s_a, s_b and sa_en reached their tracks
  in met2 without landing on them;
- the met2 of gate_az down to the keeper was drawn from a y equal to the pad's
  x coordinate, 15.7 um, and stopped short of the logic;
- the riser from the channel to the enable switch's gate was left out, which
  split the foot and enable switch gates from sa_en.

Each was mended where it was drawn, and the run matched but for the load
length (note 'Sense amplifier layout: load resistor segments').
