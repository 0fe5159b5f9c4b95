* Test input written for tests/test_merge_fingers.py: the schematic's port order.
.subckt cell IN OUT VDD VSS
.ends cell
