* ragexc P half: 1:10 pfet output mirror, its channel-length-modulation loop and the level-shift loop
* Units: nfet_01v8 W=2 L=1 and pfet_01v8_lvt W=4 L=1, each at 5 uA (I_b).
* Junctions: single finger ad=as=0.29*W, pd=ps=2*(W+0.29); wide devices drawn as fingers,
* ad=as=0.16*W, pd=ps=0.4*W.
* FP and GP are one net in the top, as are LO and LG (level-shift output and the
* follower's gate). The loop bench breaks them there.

.subckt half_p OUT XP FP GP LO LG VBN VBNC VBP VBPC VDD VSS

* output mirror M11:M12, ten repeated units of W=60 L=1
* W/L = 600 sources 8 mA at VSD = 0.41 V with the gate no lower than 0.3 V.
XM11 XP GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XM12a OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XM12b OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XM12c OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XM12d OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XM12e OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XM12f OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XM12g OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XM12h OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XM12i OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24
XM12j OUT GP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=60 l=1 ad=9.6 as=9.6 pd=24 ps=24

* sense follower MB2 and its replica LS_P, forty fingers of W=60 L=0.35 each
* LS_P sits in a copy of MB2's fold, so it runs at MB2's VSD at every OUT and needs no
* saturation margin of its own. 2400/0.35 needs 0.356 V of VSG at 5 uA and 0.21 V of VSD at
* ss_cold (the -8 mA peak at 1.62 V), which keeps G_P above 0.05 V there, and -0.30 V at 1 V
* of VSD at ff_hot (devices alone, schematic). 840 um2 each for matching.
* Both share one n-well on OUT. XP sits on OUT at DC, so MB2 sees no body effect, and its
* gate-to-body capacitance (1.8 pF) lands on OUT rather than on XP, where it would be
* loop B's second pole.
XMB2_1 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_2 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_3 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_4 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_5 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_6 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_7 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_8 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_9 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_10 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_11 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_12 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_13 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_14 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_15 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_16 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_17 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_18 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_19 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_20 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_21 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_22 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_23 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_24 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_25 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_26 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_27 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_28 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_29 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_30 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_31 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_32 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_33 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_34 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_35 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_36 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_37 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_38 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_39 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XMB2_40 DP LG XP OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_1 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_2 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_3 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_4 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_5 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_6 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_7 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_8 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_9 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_10 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_11 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_12 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_13 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_14 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_15 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_16 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_17 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_18 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_19 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_20 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_21 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_22 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_23 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_24 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_25 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_26 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_27 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_28 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_29 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_30 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_31 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_32 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_33 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_34 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_35 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_36 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_37 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_38 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_39 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24
XLSP_40 dp_replica LG OUT OUT sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 ad=9.6 as=9.6 pd=24 ps=24

* gate held on OUT
* G_P is the replica loop's dominant node: the two gates and this cap, about 9 pF. Above
* the loop's crossover it keeps G_P on OUT.
XCLG LG OUT sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* low-voltage cascode bias for the sources near VDD
* The tree's 4/1 unit and its cascode need about 0.5 V at ss_hot. Iop at the top of the
* rout window and FP's unit at quiescent at ff_hot have less: Iop's current then reached
* OUT at -5.7 uS (mid + 0.27 V, ss_hot) and MB2 ran 18 % above LS_P (ff_hot, rout bench,
* schematic). 40/2 copies of a diode that sees their VSD through its own cascode, with the
* resistor's drop between the two gates, keep them to -0.22 uS and 1.9 %.
XMPBN pb2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPBNC PBC VBNC pb2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPB PBG PBC VSS sky130_fd_pr__res_high_po_0p35 l=55
XMPB pb1 PBG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=6.4 as=6.4 pd=16 ps=16
XMPBC PBG PBC pb1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=6.4 as=6.4 pd=16 ps=16

* Iop returns the follower's unit into XP
XMOP op1 PBG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=6.4 as=6.4 pd=16 ps=16
XMOPC XP PBC op1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=6.4 as=6.4 pd=16 ps=16

* VBNL, one long nfet diode fed by a unit
XMLD VBNL VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=5.1 as=5.1 pd=13 ps=13
XMLDC VBNL VBPC ld1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLDP ld1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold: two long sinks out of DP, MB1 to FP, one unit into FP
* MB2 carries the two sinks less FP's unit.
* MB1 is 8/1 so that DP, which carries MB2's drain, stays a fast node. At 2/1 loop B kept
* 2.0 deg less at +1 mA, ff_hot, and 3.6 deg less at ss_cold (loop bench, schematic).
XMDP1 DP VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=5.1 as=5.1 pd=13 ps=13
XMDP2 DP VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=5.1 as=5.1 pd=13 ps=13
XMB1 FP VGB DP VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMFP fp1 PBG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=6.4 as=6.4 pd=16 ps=16
XMFPC FP PBC fp1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=6.4 as=6.4 pd=16 ps=16

* MB1 gate bias, replica diode over 35 k
* DP sits about 0.2 V above VSS, so FP can fall to 0.3 V with MB1 still saturated.
XMGB gb1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGBC VGB VBPC gb1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1R VGB VGB gb2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRGB gb2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=37

* replica fold, copies of DP's sinks, MB1 and FP's unit
* dp_replica stays within 0.3 mV of DP at ss_cold and 5 mV at ff_hot over the rout window
* (rout bench, schematic).
XMRD1 dp_replica VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=5.1 as=5.1 pd=13 ps=13
XMRD2 dp_replica VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=5.1 as=5.1 pd=13 ps=13
XMRB1 fp_replica VGB dp_replica VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMRF rf1 PBG VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=6.4 as=6.4 pd=16 ps=16
XMRFC fp_replica PBC rf1 VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=6.4 as=6.4 pd=16 ps=16

* fold load to the reference
* The resistor, not the sources, sets fp_replica's impedance, so the stage sees the fold's
* error as a voltage and G_P stays the only slow node. At 200 um the stage's gain over the
* window times this resistor times I_b read 91 V or more at every corner (rout bench,
* schematic), three times what 1 % of LS_P's current over the window needs. 150 um keeps
* about 68 V and moves fp_replica's pole up by a third: the drawn node's wiring had taken
* the replica loop to 52.8 deg at ss_cold (loop bench, extracted).
XRFOLD fp_replica VREF VSS sky130_fd_pr__res_high_po_0p35 l=150

* reference, a copy of MB1's gate bias
XMVR vr1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVRC VREF VBPC vr1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVD VREF VREF vr2 VSS sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRVR vr2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=37

* second stage, fp_replica to LO
* Current-mirror OTA, non-inverting from fp_replica to LO: the pair runs on one unit and
* each side is mirrored 8:1 into LO, so LO reaches within 0.1 V of either rail with gain
* (0.059 V at -8 mA at ss_cold, 1.51 V at +8 mA at ff_hot, 1.62 V, thd bench, schematic).
* The small output current keeps the crossover at 1.3 to 2.8 MHz with 64 dB or more of DC
* loop gain at quiescent, at the cost of slew: 4 us to settle after the supply ramp at
* ss_cold (startup bench). 4/2 pfets at low density, since 1/4 ones left saturation 0.34 V
* below VDD (loop gain 44 dB at +8 mA, ss_hot, loop bench's probe at 10 Hz, schematic).
* With LS_P off, MB1's copy takes both sinks, fp_replica and LO fall, and LS_P turns on.
XMST stail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSA sa VREF stail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSB sb fp_replica stail VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSLA1 sa sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLA2 sa sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLA3 sa sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLA4 sa sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLA5 sa sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLA6 sa sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLA7 sa sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLA8 sa sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLB1 sb sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLB2 sb sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLB3 sb sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLB4 sb sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLB5 sb sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLB6 sb sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLB7 sb sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSLB8 sb sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSO LO sb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSX sx sa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSXD sx sx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN LO sx VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* dominant pole, Cc_P on the mirror gate
* 78 x 78 um (about 12 pF). With the 180/1.5 follower and no Miller cap, loop B kept only
* 50.1 deg at ff_hot (loop bench, schematic). The ac bench reads 1.74 MHz at ss_hot with the
* replica loop in place (schematic).
XCCP FP VDD sky130_fd_pr__cap_mim_m3_1 w=78 l=78

* pole splitting, Miller cap across M11
* Bottom plate (c1) on FP, so its parasitic lands on the dominant node. With the 2400/0.35
* follower and 22 x 22 um, loop B kept 58.4 deg at +2 mA, ff_hot. At 30 x 30 um (1.8 pF) it
* keeps 66.8 deg there, its least over the corners (loop bench, schematic).
XCM XP FP sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends half_p
