# COMPARATOR LAYOUT

PYTHON_EXE ?= python3
LAYOUT_BUILD := build/layout
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: $(LAYOUT_BUILD)/comparator.gds

$(LAYOUT_BUILD)/comparator.gds: layout/comparator.tcl
	mkdir -p $(LAYOUT_BUILD)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/comparator.tcl < /dev/null > $(LAYOUT_BUILD)/magic.log 2>&1
	@test -s $@ || (tail -20 $(LAYOUT_BUILD)/magic.log; false)
	@grep "DRC errors" $(LAYOUT_BUILD)/magic.log

layout-png: layout
	$(PYTHON_EXE) tools/plot_layout.py $(LAYOUT_BUILD)/comparator.gds doc/comparator_layout.png
