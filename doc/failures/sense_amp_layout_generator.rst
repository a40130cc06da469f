Sense amplifier layout: transistors from the generator
======================================================

Every transistor of sense_amp is now an instance of the kit's generator
(``magic::gencell sky130::sky130_fd_pr__nfet_01v8`` or ``..._pfet_01v8``, one
finger each, no guard ring, no contacts on the gate). Fingers that had shared
a diffusion are separate devices 0.27 um apart, and an li bridge over the gap
joins the two contacts that the shared diffusion had joined. The first build
with them gave 29 errors from Magic's rules (``drc check`` in the build
script). Both causes are in the generator's geometry.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Rule
     - Cause and fix
   * - nwell.2a
     - The generator draws an nwell around each pfet, 0.18 um past the
       diffusion at the sides and 0.31 um at the ends. The logic's nwell began
       0.18 um below its pmos, so the devices' own wells stuck out 0.13 um
       below it in notches narrower than 1.27 um. The nwells of the logic, the
       StrongARM pmos and the input band now reach 0.31 um past their pmos.
   * - licon.14 + li.3
     - The generator draws widths on a 0.01 um grid, so a StrongARM input
       finger of 1.875 um came out 1.88 um. Its gate pads, placed from the
       width asked for, were 0.185 um from the diffusion (0.19 um needed) and
       their li 0.165 um from the contact strips. The finger width is now
       taken as the generator draws it, 1.88 um, so xsa1 and xsa2 are each
       3.76 um wide against 3.75 um in the schematic (0.3 %, within the LVS
       tolerance).
