* Test input written for tests/test_merge_fingers.py: a transistor card with a value
* that is not NAME=VALUE.
.subckt cell_flat IN OUT VDD VSS
X0 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 0.5
.ends
