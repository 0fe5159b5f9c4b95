* test_path: production test switches and sense resistors of ragexc

* The test leg's current ITEST feeds XIN directly in the top, so it is not a port here.
* PARK_IN drives the park switch, which holds IN near VMID while the input switch is
* open, so the pad source cannot pull IN past a rail.

.subckt test_path IN XIN OUT VMID ATEST ITEST_REF EN_IN PARK_IN EN_SENSE SEL_S SEL_R VDD VSS

* tg_sense, OUT to the sense node
* It is a pfet pass device with no nfet half. It only has to conduct 0.2 V
* above VMID, where an nfet with its body on VSS has 0.6 V of gate drive at
* 1.62 V, so it would add a few percent at ss and mostly load OUT.
* l=0.5 rather than the lvt minimum of 0.35 because OUT can come within
* 0.2 V of VDD with the gate off, where an l=0.35 device leaks 4 uA at ff,
* 125 C. 1760 um holds 14 ohm at ss, -40 C even with low poly resistance,
* where the sense node sits only 0.17 V above VMID. Drain strips on OUT.
xsense_pass OUT sense_gate sense VDD sky130_fd_pr__pfet_01v8_lvt w=1760 l=0.5 nf=88
+ ad=255.2 as=261 pd=1786 ps=1826

* R_sense, ten units as a star from the sense node to VMID
* The layout must give every unit its own strap to each star point, matched
* to the straps of R_ref, so that shared metal stays out of the 10:1 ratio.
* l=7.54 sets R_u to 500 ohm at tt.
xsense_unit0 sense VMID VSS sky130_fd_pr__res_high_po_5p73 l=7.54
xsense_unit1 sense VMID VSS sky130_fd_pr__res_high_po_5p73 l=7.54
xsense_unit2 sense VMID VSS sky130_fd_pr__res_high_po_5p73 l=7.54
xsense_unit3 sense VMID VSS sky130_fd_pr__res_high_po_5p73 l=7.54
xsense_unit4 sense VMID VSS sky130_fd_pr__res_high_po_5p73 l=7.54
xsense_unit5 sense VMID VSS sky130_fd_pr__res_high_po_5p73 l=7.54
xsense_unit6 sense VMID VSS sky130_fd_pr__res_high_po_5p73 l=7.54
xsense_unit7 sense VMID VSS sky130_fd_pr__res_high_po_5p73 l=7.54
xsense_unit8 sense VMID VSS sky130_fd_pr__res_high_po_5p73 l=7.54
xsense_unit9 sense VMID VSS sky130_fd_pr__res_high_po_5p73 l=7.54

* R_ref, one unit
xref_unit ITEST_REF VMID VSS sky130_fd_pr__res_high_po_5p73 l=7.54

* tg_in, IN to XIN
* Both ends sit near mid-supply, where neither half conducts well at 1.62 V.
* Current into IN raises the pfet's source and current out of IN lowers the
* nfet's, so each half carries one direction. The nfet is the narrower half
* because its n+ junctions set the off leakage at 125 C. 139 ohm at ss, -40 C.
* Drain strips on XIN.
xin_p XIN in_gate_p IN VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=18
+ ad=26.1 as=29 pd=185.2 ps=205.8
xin_n XIN in_gate_n IN VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6
+ ad=4.35 as=5.8 pd=31.74 ps=42.32

* park switch, IN to VMID
* same devices as tg_in, drain strips on IN
xpark_p IN park_gate_p VMID VDD sky130_fd_pr__pfet_01v8_lvt w=180 l=0.35 nf=18
+ ad=26.1 as=29 pd=185.2 ps=205.8
xpark_n IN park_gate_n VMID VSS sky130_fd_pr__nfet_01v8_lvt w=30 l=0.15 nf=6
+ ad=4.35 as=5.8 pd=31.74 ps=42.32

* tg_s, Kelvin tap of the sense node
* The taps carry no current, so a few kilohm of on resistance is fine.
xtap_s_p ATEST select_s_b sense VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtap_s_n ATEST select_s sense VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* tg_r, Kelvin tap of the reference node
xtap_r_p ATEST select_r_b ITEST_REF VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xtap_r_n ATEST select_r ITEST_REF VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* tg_sense gate driver
* input stage, a small load on the logic cell
xsense_inv1_n sense_enable_b EN_SENSE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xsense_inv1_p sense_enable_b EN_SENSE VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* taper
xsense_inv2_n sense_enable sense_enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xsense_inv2_p sense_enable sense_enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* The last stage is deliberately weak for the 7 pF gate. Edges of about
* 2 to 4 ns spread the charge that the gate kicks into OUT.
xsense_inv3_n sense_gate sense_enable VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xsense_inv3_p sense_gate sense_enable VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

* tg_in gate driver
* input stage
xin_inv1_n in_enable_b EN_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xin_inv1_p in_enable_b EN_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet gate, minimum size
xin_inv2_n in_gate_n in_enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_inv2_p in_gate_n in_enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pfet gate, minimum size for edges of 1 to 3 ns on 0.5 pF
xin_inv3_n in_gate_p in_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xin_inv3_p in_gate_p in_gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* park gate driver
* input stage
xpark_inv1_n park_enable_b PARK_IN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xpark_inv1_p park_enable_b PARK_IN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet gate
xpark_inv2_n park_gate_n park_enable_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_inv2_p park_gate_n park_enable_b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* pfet gate
xpark_inv3_n park_gate_p park_gate_n VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
+ ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpark_inv3_p park_gate_p park_gate_n VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
+ ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* tg_s gate driver
* input stage, drives the pfet gate
xtap_s_inv1_n select_s_b SEL_S VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xtap_s_inv1_p select_s_b SEL_S VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet gate
xtap_s_inv2_n select_s select_s_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xtap_s_inv2_p select_s select_s_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

* tg_r gate driver
* input stage, drives the pfet gate
xtap_r_inv1_n select_r_b SEL_R VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xtap_r_inv1_p select_r_b SEL_R VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
* nfet gate
xtap_r_inv2_n select_r select_r_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
xtap_r_inv2_p select_r select_r_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends test_path
