* Test input written for tests/test_merge_fingers.py: a cell with no transistor.
.subckt cell_flat IN OUT VDD VSS
X4 IN OUT VSS sky130_fd_pr__res_high_po_0p35 l=17.5
.ends
