# Each kit cell of the routed netlist, extracted from the kit's own layout
# with its inner wiring capacitance. The kit's cell netlists have neither
# that nor junction areas, and ran 1.35 to 1.6 times faster than the kit's
# Liberty from clock to Q.
# extraction files go to the run folder, never beside the kit's layouts
cd $::env(SEQ_CELL_DIR)
extract path .
foreach cell $::env(SEQ_CELLS) {
    load $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag/$cell.mag
    extract all
    ext2spice lvs
    ext2spice cthresh 0
    ext2spice -o $cell.spice
}
quit -noprompt
