* ragexc bias tree: unit gate biases and the two switched test legs
* Units: nfet_01v8 W=2 L=1 and pfet_01v8_lvt W=4 L=1, each at 5 uA.
* Junctions: single finger ad=as=0.29*W, pd=ps=2*(W+0.29); wide devices drawn as 8 um fingers.

* VBNC is not a port of its own: the self-biased cascode diode makes the IREF pin the
* VBNC net.

.subckt bias IREF EN_TEST VBN VBP VBPC ITEST ITEST_REF VDD VSS

* nmos master, self-biased cascode diode
* IREF enters the cascode gate node, so the IREF pin is also the VBNC net.
* RN drops 0.2 V at 10 uA, which is the VDS left to every unit sink.
XRN IREF VBN VSS sky130_fd_pr__res_high_po_0p35 l=21
XMNC0a VBN IREF nmc VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC0b VBN IREF nmc VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0a nmc VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN0b nmc VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* pmos master, fed by a cascoded two-unit sink
XMN1a pm1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMN1b pm1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC1a VBPC IREF pm1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC1b VBPC IREF pm1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP VBP VBPC VSS sky130_fd_pr__res_high_po_0p35 l=21
XMPC0a VBP VBPC pmc VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPC0b VBP VBPC pmc VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0a pmc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMP0b pmc VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* test enable, local inverter
XMIP en_b EN_TEST VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMIN en_b EN_TEST VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* test legs, 80 units each (0.4 mA), switched at the cascode gate
* The cascode gate sees VBPC through a transmission gate when enabled and VDD when not,
* so no switch carries the test current. 320 um2 per device keeps the legs' copy
* mismatch near 0.6 mV of VT.
XSWN tcg EN_TEST VBPC VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWP tcg en_b VBPC VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSWOFF tcg EN_TEST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMT1 t1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=1 ad=46 as=46 pd=92 ps=92
XMTC1 ITEST tcg t1 VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=1 ad=46 as=46 pd=92 ps=92
XMT2 t2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=1 ad=46 as=46 pd=92 ps=92
XMTC2 ITEST_REF tcg t2 VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=1 ad=46 as=46 pd=92 ps=92

.ends bias
