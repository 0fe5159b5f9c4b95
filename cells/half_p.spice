* ragexc P half: 1:10 pfet output mirror with its channel-length-modulation loop
* Units: nfet_01v8 W=2 L=1 and pfet_01v8_lvt W=4 L=1, each at 5 uA (I_b).
* Junctions: single finger ad=as=0.29*W, pd=ps=2*(W+0.29); wide devices drawn as 5 um fingers.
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

* sense follower MB2 and its replica level shifter LS_P
* Same device and current, each in its own n-well with the body on the source.
* W/L = 120 keeps the follower near weak inversion, so it needs little VSG near
* the rails. L = 2: MB2's VSD grows with OUT while the replica's does not, and its
* DIBL then compresses the P half at +8 mA and sets h2 (thd bench, ff_hot, 1.62 V,
* schematic: 180/1.5 -41.33 dB, 240/2 -42.73, 300/2.5 -43.32). The gate capacitance
* on XP puts a pole near loop B's crossover, falling as 1/L^2; the Miller cap XCM
* holds it (240/2 leaves 57.9 deg, loop bench, ff_hot, schematic). 480 um2 each.
XMB2 DP LG XP XP sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=38 as=38 pd=96 ps=96
XLSP LO LO OUT OUT sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=38 as=38 pd=96 ps=96

* shifter sink, one long nfet and its own diode, the copy of the N half's feed
XMLS LO VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=5.1 as=5.1 pd=13 ps=13
XMLD VBNL VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=5.1 as=5.1 pd=13 ps=13
XMLDC VBNL VBPC ld1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLDP ld1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Iop returns the follower's unit into XP
XMOP op1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMOPC XP VBPC op1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* fold: two long copies out of DP, MB1 from FP, one unit into FP
* DP's sinks are copies of the shifter's sink, so MB2 carries 2 copies less one unit
* and runs at LS_P's current. Plain units here left the two 11 % apart
* (operating point at ff_hot, schematic, before the first commit).
XMDP1 DP VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=5.1 as=5.1 pd=13 ps=13
XMDP2 DP VBNL VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=4 ad=5.1 as=5.1 pd=13 ps=13
XMB1 FP VGB DP VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP fp1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFPC FP VBPC fp1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* MB1 gate bias, replica diode over 35 k
* DP sits 0.18 V above VSS, so FP can fall to 0.3 V with MB1 still saturated.
XMGB gb1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGBC VGB VBPC gb1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMB1R VGB VGB gb2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRGB gb2 VSS VSS sky130_fd_pr__res_high_po_0p35 l=37

* dominant pole, Cc_P on the mirror gate
* 78 x 78 um (about 12 pF). With the 180/1.5 follower and no Miller cap, loop B
* kept only 50.1 deg at ff_hot (loop bench, schematic); at 55 x 55, with a 120/1
* follower, it had 52 deg at ff_cold.
XCCP FP VDD sky130_fd_pr__cap_mim_m3_1 w=78 l=78

* pole splitting, Miller cap across M11
* Bottom plate (c1) on FP, so its parasitic lands on the dominant node. 18 x 18 um
* (0.65 pF) lifted loop B from 50.1 to 64.4 deg at ff_hot with the 180/1.5 follower
* (loop bench, schematic). With the 240/2 follower on the drawn core it left 52.97
* deg at ff_hot; 22 x 22 um (0.97 pF) keeps 58.81 deg there, for 0.03 dB of thd_8ma
* (-43.42 against -43.45 dB at ff_hot, 1.62 V) and an ac bench bandwidth of 1.74 MHz
* at ss_hot, 1.62 V (loop, thd and ac benches, extracted).
XCM XP FP sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* far-side assist FA_P, pfet pair comparing XP with OUT
* The XP side is twice as wide, so AN stays low (AX_P off) until XP rises about
* 20 mV above OUT. Its tail starves near the top of the swing, where the weak
* pull-down keeps AX_P off.
XMFB1a fb1 XP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XMFB1b fb1 XP ptail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XMFB2 AN OUT ptail VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XMPT1 ptail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT2 ptail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT3 ptail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPT4 ptail VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFK1 fb1 fb1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFK2 AN fb1 VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFPD AN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* assist loop compensation, as in the N half: cap with a 20 k series zero
XCAP anz VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XRAZ AN anz VSS sky130_fd_pr__res_high_po_0p35 l=21

* auxiliary device AX_P, in parallel with MB2
XMAX XP AN DP VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8


.ends half_p
