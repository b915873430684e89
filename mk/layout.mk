LAYOUT_BUILD := build/layout
KLAYOUT_RUN  := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz

.PHONY: layout layout-picture layout-rules

layout: $(LAYOUT_BUILD)/comparator.gds

$(LAYOUT_BUILD)/comparator.gds: layout/comparator.py circuits/comparator.spice
	mkdir -p $(LAYOUT_BUILD)
	$(KLAYOUT_RUN) -r layout/comparator.py -rd schematic=circuits/comparator.spice -rd output=$@

layout-rules: $(LAYOUT_BUILD)/comparator.gds
	$(PYTHON) layout/rules.py $<

# the picture is committed, so it is remade by hand after a layout change
layout-picture: $(LAYOUT_BUILD)/comparator.gds
	$(KLAYOUT_RUN) -r layout/snapshot.py -rd gds=$< -rd png=doc/comparator_layout.png
