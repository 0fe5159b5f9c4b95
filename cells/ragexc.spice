* ragexc top: analog core and the test sequence logic

.subckt ragexc VDD VSS VMID IREF IN OUT TEST_I TEST_O CLK RST_N ATEST PHASE

Xcore VDD VSS VMID IREF IN OUT ATEST en_in park_in en_test en_sense sel_s sel_r ragexc_core
Xctrl CLK RST_N TEST_I TEST_O en_in park_in en_test en_sense sel_s sel_r PHASE VDD VSS ragexc_ctrl

.ends ragexc
