# ragexc_ctrl synthesis and transistor-level netlist

LOGIC_BUILD ?= build/logic
LOGIC_YOSYS ?= yosys
LOGIC_PYTHON ?= python3
LOGIC_CELL_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
LOGIC_LIBERTY = $(LOGIC_CELL_DIR)/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
LOGIC_CELLS = $(LOGIC_CELL_DIR)/spice/sky130_fd_sc_hd.spice

.PHONY: logic
logic: $(LOGIC_BUILD)/ragexc_ctrl.spice

# yosys-abc hangs when TMPDIR is long, so it gets /tmp. Outputs are written under a
# temporary name and moved, so a failed run leaves no file that looks current.
$(LOGIC_BUILD)/ragexc_ctrl.v: rtl/ragexc_ctrl.sv scripts/synth_ctrl.tcl mk/logic.mk
	@test -n "$(PDK_ROOT)" || { echo "logic: PDK_ROOT is not set" >&2; exit 1; }
	@test -f "$(LOGIC_LIBERTY)" || { echo "logic: $(LOGIC_LIBERTY) not found" >&2; exit 1; }
	@mkdir -p $(@D)
	TMPDIR=/tmp CTRL_RTL=$< CTRL_LIBERTY=$(LOGIC_LIBERTY) CTRL_NETLIST=$@.partial \
	  $(LOGIC_YOSYS) -q -l $(LOGIC_BUILD)/synth.log -c scripts/synth_ctrl.tcl
	@mv $@.partial $@

$(LOGIC_BUILD)/ragexc_ctrl.spice: $(LOGIC_BUILD)/ragexc_ctrl.v scripts/ctrl_netlist.py
	@test -f "$(LOGIC_CELLS)" || { echo "logic: $(LOGIC_CELLS) not found" >&2; exit 1; }
	$(LOGIC_PYTHON) scripts/ctrl_netlist.py $< --top ragexc_ctrl \
	  --cells $(LOGIC_CELLS) --liberty $(LOGIC_LIBERTY) --registered-outputs \
	  --output $@.partial
	@mv $@.partial $@
