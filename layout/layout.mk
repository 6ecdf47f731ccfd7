# ----------------------------------------------------------------------------
# layout.mk : gdstk layout of the first integrator
# ----------------------------------------------------------------------------

LAYOUT_OUT = build/layout

.PHONY: layout

layout: $(LAYOUT_OUT)/integrator1.gds

# The device sizes are read from the schematics, so they are prerequisites.
$(LAYOUT_OUT)/integrator1.gds: layout/integrator1.py circuits/integrator1.sp circuits/opamp.sp
	$(PYTHON) layout/integrator1.py --out $@

# The picture is committed; it is redrawn by hand after a layout change.
.PHONY: layout-picture
layout-picture: $(LAYOUT_OUT)/integrator1.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/integrator1_layout.png
