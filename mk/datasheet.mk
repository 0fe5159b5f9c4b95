# datasheet: tables and curves from the last whole sign-off run (run `make signoff` first)

DATASHEET_RUN ?= build/signoff
DATASHEET_SOURCE ?= the last whole sign-off run ($(DATASHEET_RUN))
DATASHEET_LOGIC_REPORT = $(LOGIC_BUILD)/flow/orfs/logs/sky130hd/ragexc_ctrl/base/6_report.json

.PHONY: datasheet
datasheet: layout logic python-packages
	$(LAYOUT_KLAYOUT_PYTHON) scripts/cell_size.py $(LAYOUT_CELLS:%=$(LAYOUT_BUILD)/%.gds) > $(LAYOUT_BUILD)/cell_sizes.csv.partial
	@mv $(LAYOUT_BUILD)/cell_sizes.csv.partial $(LAYOUT_BUILD)/cell_sizes.csv
	$(PYTHON) scripts/datasheet.py doc/datasheet.md --run $(DATASHEET_RUN) \
	  --sizes $(LAYOUT_BUILD)/cell_sizes.csv --logic-report $(DATASHEET_LOGIC_REPORT) \
	  --source "$(DATASHEET_SOURCE)"
