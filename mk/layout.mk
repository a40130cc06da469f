LAYOUT_BUILD := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout
layout: $(LAYOUT_BUILD)/sense_slice.gds

# the script writes the gds into the folder it runs in
$(LAYOUT_BUILD)/sense_slice.gds: layout/sense_slice.tcl
	@mkdir -p $(LAYOUT_BUILD)
	cd $(LAYOUT_BUILD) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/sense_slice.tcl > magic.log 2>&1 < /dev/null \
		|| { tail -20 magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@; see $(LAYOUT_BUILD)/magic.log"; exit 1; }

# the drawn slice for the datasheet, committed beside this target
.PHONY: layout-plot
layout-plot: $(LAYOUT_BUILD)/sense_slice.gds
	$(PYTHON_EXE) scripts/plot_layout.py $< doc/sense_slice.png
