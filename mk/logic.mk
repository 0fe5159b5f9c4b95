# ragexc_ctrl routed by the stock ORFS flow, as transistor-level netlists for the benches

LOGIC_BUILD ?= build/logic

.PHONY: logic
logic: $(LOGIC_BUILD)/ragexc_ctrl.spice

# The benches include the routed block by cells (write_cdl). The block as Magic extracts
# it, with junction areas and wiring capacitance, is copied beside it for comparison
# runs; it gave the same figures at tt and makes every transient slower (doc/logic.md).
# Each is copied under a temporary name and moved, so a failed run leaves no file that
# looks current.
$(LOGIC_BUILD)/ragexc_ctrl.spice: rtl/ragexc_ctrl.sv flow/run.sh flow/config.mk flow/constraint.sdc \
                                  flow/timing.tcl flow/checks.tcl flow/cdl_spice.awk \
                                  flow/extract.tcl flow/ext_spice.awk mk/logic.mk
	flow/run.sh $(LOGIC_BUILD)/flow
	cp $(LOGIC_BUILD)/flow/ragexc_ctrl.ext.spice $(LOGIC_BUILD)/ragexc_ctrl.ext.spice.partial
	@mv $(LOGIC_BUILD)/ragexc_ctrl.ext.spice.partial $(LOGIC_BUILD)/ragexc_ctrl.ext.spice
	cp $(LOGIC_BUILD)/flow/ragexc_ctrl.spice $@.partial
	@mv $@.partial $@
