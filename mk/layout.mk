# drawn core: GDS of the output branch cells, their strap budget, and the layout pictures

LAYOUT_BUILD ?= build/layout
LAYOUT_MAGIC ?= magic
LAYOUT_PYTHON ?= python3
LAYOUT_KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT_CELLS = half_n half_p
LAYOUT_RC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png
layout: $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds) $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.spice)
	$(LAYOUT_PYTHON) scripts/strap_budget.py --dir $(LAYOUT_BUILD) $(LAYOUT_CELLS)

# The netlist that the benches simulate (signoff/ragexc.toml): Magic's flat,
# capacitance-only extraction of the cell (layout/extract.tcl), its parallel fingers
# merged into one instance each, in the schematic's port order. It is written whether
# or not the layout matches its schematic: signoff judges that.
$(LAYOUT_BUILD)/%.spice: $(LAYOUT_BUILD)/%.gds layout/extract.tcl scripts/merge_fingers.py cells/%.spice
	@mkdir -p $(LAYOUT_BUILD)/extract_$*
	cd $(LAYOUT_BUILD)/extract_$* && EXTRACT_GDS=../$*.gds EXTRACT_CELL=$* EXTRACT_OUT=$*.magic.spice \
	  $(LAYOUT_MAGIC) -dnull -noconsole -rcfile $(LAYOUT_RC) $(CURDIR)/layout/extract.tcl > extract.log 2>&1 \
	  || { tail -20 extract.log >&2; exit 1; }
	$(LAYOUT_PYTHON) scripts/merge_fingers.py $(LAYOUT_BUILD)/extract_$*/$*.magic.spice cells/$*.spice $* $@

# A failed run leaves no GDS, so the next make draws the cell again.
$(LAYOUT_BUILD)/%.gds: layout/ragexc_core.tcl mk/layout.mk
	@test -f "$(LAYOUT_RC)" || { echo "layout: $(LAYOUT_RC) not found (PDK_ROOT)" >&2; exit 1; }
	@mkdir -p $(@D)
	LAYOUT_OUT=$(@D) LAYOUT_CELLS=$* $(LAYOUT_MAGIC) -dnull -noconsole -rcfile $(LAYOUT_RC) $< \
	  > $(@D)/$*.log 2>&1 || { tail -20 $(@D)/$*.log >&2; rm -f $@; exit 1; }
	@grep "Magic DRC" $(@D)/$*.log

layout-png: $(LAYOUT_CELLS:%=doc/layout_%.png)

doc/layout_%.png: $(LAYOUT_BUILD)/%.gds scripts/layout_png.py
	$(LAYOUT_KLAYOUT_PYTHON) scripts/layout_png.py --outdir doc $<
