# ----------------------------------------------------------------------------
# layout.mk : gdstk layout of the first integrator
# ----------------------------------------------------------------------------

LAYOUT_OUT = build/layout

.PHONY: layout

layout: $(LAYOUT_OUT)/integrator1.gds $(LAYOUT_OUT)/integrator1_sim.spice \
        $(LAYOUT_OUT)/integrator1_network_sim.spice

# The device sizes are read from the schematics, so they are prerequisites.
$(LAYOUT_OUT)/integrator1.gds: layout/integrator1.py circuits/integrator1.sp circuits/opamp.sp
	$(PYTHON) layout/integrator1.py --out $@

# The netlist that both configurations simulate, from Magic's extraction
# through a configuration that gives the cell no netlist of its own
$(LAYOUT_OUT)/integrator1_magic.spice: $(LAYOUT_OUT)/integrator1.gds layout/magic.toml
	signoff extract layout/magic.toml integrator1 > $(LAYOUT_OUT)/extract.log 2>&1 \
	    || { tail -20 $(LAYOUT_OUT)/extract.log; exit 1; }
	cp build/extracted/integrator1.spice $@

$(LAYOUT_OUT)/integrator1_sim.spice $(LAYOUT_OUT)/integrator1_network_sim.spice &: \
        $(LAYOUT_OUT)/integrator1_magic.spice layout/extracted.py \
        circuits/integrator1.sp circuits/opamp.sp
	$(PYTHON) layout/extracted.py --magic $< \
	    --schematic circuits/integrator1.sp circuits/opamp.sp --cell integrator1 \
	    --out $(LAYOUT_OUT)/integrator1_sim.spice \
	    --part Xnet --part-out $(LAYOUT_OUT)/integrator1_network_sim.spice

# The picture is committed; it is redrawn by hand after a layout change.
.PHONY: layout-picture
layout-picture: $(LAYOUT_OUT)/integrator1.gds
	klayout -zz -r layout/picture.py -rd gds=$< -rd png=doc/integrator1_layout.png

# Generated against Magic's netlist at tt, about 30 minutes on three cores,
# outside CI; the record is committed.
.PHONY: extracted-equivalence
extracted-equivalence: layout logic
	$(PYTHON) layout/equivalence.py --out build/equivalence --jobs 3 \
	    --record doc/records/extracted_equivalence.md
