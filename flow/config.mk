# ragexc_ctrl on sky130hd for the stock ORFS flow (flow/run.sh sets RAGEXC_ROOT)

export DESIGN_NAME = ragexc_ctrl
export DESIGN_NICKNAME = ragexc_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(RAGEXC_ROOT)/rtl/ragexc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(RAGEXC_ROOT)/flow/constraint.sdc

# corners for repair
# The flow repairs one corner unless it is given both, so the slow and fast views go in
# here, and hold is repaired with some margin because the sign-off timing adds wire RC
# from the route that the flow only estimates.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.6

# conb_1 beside some cells breaks npc.2
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# outputs straight from their flip-flops
export DONT_BUFFER_PORTS = 1
