* Test input written for tests/test_merge_fingers.py, in the form Magic's ext2spice writes
* a flat cell: three fingers of one device (one with drain and source the other way
* round), an end finger of other areas, a resistor, a capacitor and a floating net.

.subckt cell_flat OUT VDD
+ IN VSS
X0 OUT IN a_10_20# VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 a_10_20# IN OUT VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 OUT IN a_10_20# VSS sky130_fd_pr__nfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X3 OUT IN a_10_20# VSS sky130_fd_pr__nfet_01v8 ad=2.9 pd=20.58 as=1.45 ps=10.29 w=10 l=0.5
X4 a_10_20# VSS VSS sky130_fd_pr__res_high_po_0p35 l=17.5
C0 OUT IN 0.24881f
C1 a_10_20# VSS 0.84923f $ **FLOATING
.ends
