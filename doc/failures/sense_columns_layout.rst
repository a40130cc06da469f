Sense slice columns layout
==========================

Select lines coupled to one data line
-------------------------------------

The first drawing that passed DRC and LVS had dl and dlb within 0.3% of each
other in total wiring capacitance, but not in their coupling to the select
lines. ``signoff extract build/scratch/sense_columns.toml sense_columns``
gave these couplings in fF:

.. list-table::
   :header-rows: 1

   * - Net
     - to dl
     - to dlb
   * - sel0
     - 0.245
     - 0.086
   * - sel_n1
     - 0.145
     - 0.086
   * - sel_n2
     - 0.082
     - 0.149
   * - sel_n3
     - 0.295
     - 0.396

The two buses lie one above the other between the mux rows, so the upper bus
(dl) saw the select line nearest the nmos row (sel0) across that row and the
lower bus (dlb) saw the one nearest the pmos row (sel_n3). The steps from the
buses to the amplifier's positions ran on met1 just under the pmos row, over
the gate connections of one pmos of column 1 (dl) and one of column 2 (dlb).

A vss shield on met1 now runs between each mux row and its select lines, and
the steps are made below the select lines, where no gate connection passes.
The same extraction then gave 0.023 fF to both lines from sel0, 0.084 and
0.085 from sel_n3, and differences of 0.012 fF (sel_n1) and 0.018 fF (sel_n2)
from the two middle columns, whose gate connections pass nearer one drop than
the other.

Outline twice the cell
----------------------

``signoff run build/scratch/sense_columns.toml --only drc,lvs`` first
reported sense_columns.area_um2 = 1921.9, four times the cell. Magic's
FIXED_BBOX property is read in lambda, while ``box values`` returns internal
units, which are half a lambda in this technology, so the GDS outline was
36.96 by 52 um. The script now halves the values, and the same run gives
480.5 um2.
