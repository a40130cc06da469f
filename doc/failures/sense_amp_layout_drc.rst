Sense amplifier layout: rules met in the first runs
===================================================

The first drawing of layout/sense_slice.tcl painted its transistors as well as its
vias, pads and taps. Magic's rules (``drc check`` in the build script) found
these in the first runs. The kit's KLayout deck then found only rpm.2 (note
'Sense amplifier layout: load resistor segments'). The transistors now come
from the kit's generator (note 'Sense amplifier layout: transistors from the
generator'), and the fixes below still hold for what the script paints.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Rule
     - Cause and fix
   * - via.1a + 2 via.4a
     - Magic draws a via as its cut with the enclosure: via1 is painted 0.26
       um square, via2 0.28 um and via3 0.32 um, not the 0.15 or 0.2 um cut.
   * - li.3
     - An upright li pad over a poly contact, 0.33 um tall, came 0.115 um from
       the contact strip of a 1 um device below it. Pads sit 0.36 um above the
       tallest nmos of a row, and where a pad shares the row with contact
       strips it is flat (0.33 um wide, 0.17 um tall) at 0.275 um from the
       diffusion, as the generator draws it.
   * - met1.2
     - mcon and via1 pads of 0.29 and 0.32 um on tracks at a 0.37 to 0.40 um
       pitch. Tracks are 0.40 um apart and the pads that land on a track are
       flat (0.23 and 0.26 um tall).
   * - diff/tap.10
     - An n tap starting 0.05 um inside the nwell at the 0.7 um keep-out of
       the slice edges. Taps start 0.9 um from the edges.
   * - diff/tap.8
     - The nwell of the logic stopped at its vdd rail and left the StrongARM
       pmos above it uncovered; it now covers both rows.
   * - licon.9 + psdm.5a
     - A poly contact 0.19 um from p diffusion; 0.235 um is needed, so pmos
       pads are 0.33 um from the diffusion.
   * - met2.2
     - A via pad 0.32 um tall on a 0.26 um met2 jog left a notch against the
       0.4 um data line; the jog is 0.32 um wide.
