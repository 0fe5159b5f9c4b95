# ragexc_ctrl routed by the stock ORFS flow, as a transistor-level netlist for the benches

LOGIC_BUILD ?= build/logic

.PHONY: logic
logic: $(LOGIC_BUILD)/ragexc_ctrl.spice

# The flow writes the netlist with the kit's cells appended. It is copied under a
# temporary name and moved, so a failed run leaves no file that looks current.
$(LOGIC_BUILD)/ragexc_ctrl.spice: rtl/ragexc_ctrl.sv flow/run.sh flow/config.mk flow/constraint.sdc \
                                  flow/timing.tcl flow/checks.tcl mk/logic.mk
	flow/run.sh $(LOGIC_BUILD)/flow
	cp $(LOGIC_BUILD)/flow/ragexc_ctrl.spice $@.partial
	@mv $@.partial $@
