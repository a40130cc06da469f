Read energy
===========

Each block of the core has its own supply in macro_pattern, and the bench prints its energy over every read's 8 ns frame beside energy_pj. The budget lines are those of the plan's energy table; the three amplifier lines are one supply pin.

| Block and plan line | Budget | First cut | Commit 005b2b8 | Schematic slice, tt (f062181) | Extracted slice, tt (a7e0b64) | Change behind the cut |
|---|---|---|---|---|---|---|
| bitlines, data lines and precharge (energy_precharge_pj) | 0.4 pJ | 1.2 pJ, estimated for full swing | 0.314 pJ | 0.328 pJ | 0.342 pJ | a read timer ends each read's word line on a replica bitline, the pass gate is 1.0 um long, and the precharge pull-ups are 0.6 um with a recovery pulse in the write driver |
| tails and reference, auto-zero switches and boost, StrongARM and latches (energy_slice_pj and energy_bias_pj) | 0.8 + 0.3 + 0.35 pJ | 2.46 pJ, estimated and measured | 2.120 pJ | 1.463 + 0.063 pJ | 2.208 + 0.064 pJ | tails from 36.5 uA to 17 uA at tt, the boost removed and 1.5 um switches, the StrongARM resetting on its own decision, a keeper in place of the tail latch, minimum output latch |
| decoder, word line and read timer (energy_decoder_pj) | 0.3 pJ | 0.25 pJ, estimated | 0.828 pJ | 0.553 pJ | 0.553 pJ | a two-cell replica with a smaller dummy row and stop nand, row drivers sized to the shorter pass gate's word line |
| phase drivers, column selects and isolation (energy_phase_pj) | 0.6 pJ | 1.15 pJ, measured | 1.097 pJ | 0.740 pJ | 0.797 pJ | final stages sized to measured loads, nmos column selects raised only in writes, the smaller precharge gates on pre_n |
| array (energy_array_pj) | | | 0.000 pJ | 0.000 pJ | 0.000 pJ | |
| total (energy_pj) | 2.75 pJ | 5.58 pJ, measured | 4.358 pJ | 3.147 pJ | 3.964 pJ | |

The column of commit 005b2b8 is macro_pattern at tt after the read timer and the first amplifier and phase-driver cuts, and before the last round. The read timer is described in the note 'Read timer and cell read current', and each cut has its figures in a design-failure note ('Phase driver energy', 'Sense amplifier: read energy over its share', 'Read timer: split margin at sf_cold with a small replica'). The decoder line is over its budget because the plan's 0.25 pJ estimate had neither the long pass gate's gate load on the word line nor the read timer. The three amplifier lines together are 1.53 pJ against 1.45 pJ. On the schematic slice the read was 0.35 pJ under the limit, not the 0.75 pJ that the plan's total aimed at. On the extracted slice the amplifiers' pin rises by 0.74 pJ, from the wiring of the nets that switch in every read, and the read is 0.46 pJ over the limit (note 'Read energy on the extracted slice'). The phase drivers' line moved little, because the core's estimated phase wires across the slices were removed when each slice's extraction began to carry its share.
