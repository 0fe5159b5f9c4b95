# ragexc_ctrl routed by the stock ORFS flow, as transistor-level netlists for the benches

LOGIC_BUILD ?= build/logic

.PHONY: logic
logic: $(LOGIC_BUILD)/ragexc_ctrl.spice

# The benches include the routed block as Magic extracts it from the GDS (junction areas
# and wiring capacitance); the flow has checked its device count against write_cdl's.
# It is copied under a temporary name and moved, so a failed run leaves no file that
# looks current.
$(LOGIC_BUILD)/ragexc_ctrl.spice: rtl/ragexc_ctrl.sv flow/run.sh flow/config.mk flow/constraint.sdc \
                                  flow/timing.tcl flow/checks.tcl flow/cdl_spice.awk \
                                  flow/extract.tcl flow/ext_spice.awk mk/logic.mk
	flow/run.sh $(LOGIC_BUILD)/flow
	cp $(LOGIC_BUILD)/flow/ragexc_ctrl.ext.spice $@.partial
	@mv $@.partial $@
