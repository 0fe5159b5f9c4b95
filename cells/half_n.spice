* ragexc N half: 1:10 nfet output mirror with its channel-length-modulation loop
* Units: nfet_01v8 W=2 L=1 and pfet_01v8_lvt W=4 L=1, each at 5 uA (I_b).
* Junctions: single finger ad=as=0.29*W, pd=ps=2*(W+0.29); wide devices drawn as 5 um fingers.
* FN and GN are one net in the top, as are LO and LG (level-shift output and the
* follower's gate). The loop bench breaks them there.

.subckt half_n OUT XN FN GN LO LG VBN VBNC VBP VBPC VDD VSS

* output mirror M13:M14, ten repeated units of W=20 L=0.5
* W/L = 400 sinks 8 mA at VDS = 0.41 V and ss_hot, the weakest corner.
XM13 XN GN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XM14a OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XM14b OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XM14c OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XM14d OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XM14e OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XM14f OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XM14g OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XM14h OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XM14i OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8
XM14j OUT GN VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=3.2 as=3.2 pd=8 ps=8

* sense follower MA2 and its replica level shifter LS_N
* Same device, same current (one unit each), both in an isolated p-well with the body
* on the source, so G_N - VGS puts XN on OUT. 30 um2 each for matching.
XMA2 DN LG XN XN sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=9.6 as=9.6 pd=24 ps=24
XLSN LO LO OUT OUT sky130_fd_pr__nfet_01v8_lvt w=60 l=0.5 ad=9.6 as=9.6 pd=24 ps=24

* shifter feed, one long pfet and its own diode
* L = 4 um keeps the feed's conductance, which reaches OUT one for one, near 20 nS.
* W = 128: at the top of the rout window the feed has only 0.17 V of VSD at tt and
* 0.19 V at ss_hot, and at W = 64 its conductance there set rout (460 kohm at tt and
* 506 kohm at ss_hot at mid + 0.3 V; 1002 and 1730 kohm at W = 128; rout bench,
* extracted). The copies into DN are the same device, so MA2 keeps LS_N's current.
XMLF LO VBPL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=20 as=20 pd=52 ps=52
XMLD VBPL VBPL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=20 as=20 pd=52 ps=52
XMLDC VBPL VBNC ld1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLDN ld1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Ion returns the follower's unit from XN
XMONC XN VBNC on1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMON on1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold: two long copies into DN, MA1 to FN, one unit out of FN
* DN's sources are copies of the shifter's feed, so MA2 runs at LS_N's current.
XMDN1 DN VBPL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=20 as=20 pd=52 ps=52
XMDN2 DN VBPL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=20 as=20 pd=52 ps=52
XMA1 FN VGA DN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFNC FN VBNC fn1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN fn1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MA1 gate bias, replica diode under 35 k
* DN sits 0.18 V below VDD, the most room the follower and AX_N can get.
XRGA VDD ga1 VSS sky130_fd_pr__res_high_po_0p35 l=37
XMA1R VGA VGA ga1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMGAC VGA VBNC ga2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGA ga2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dominant pole, Cc_N on the mirror gate
* 78 x 78 um (about 12 pF). At 55 x 55 loop A kept only 42 deg at -5 to -3 mA
* (loop bench, ss_cold, schematic); at this size the ac bench still reads 1.78 MHz
* or more at every corner.
XCCN FN VSS sky130_fd_pr__cap_mim_m3_1 w=78 l=78

* pole splitting, Miller cap across M13, as XCM in the P half
* Bottom plate (c1) on FN, so its parasitic lands on the dominant node. On the drawn
* core, without it loop A kept 49.4 deg at -5 mA, ff_cold; with 18 x 18 um (0.65 pF)
* it kept 74.5 deg there (loop bench, extracted). With the 128/4 feed copies loop A
* keeps 66.18 deg at ff_cold, its least, and the ac bench reads 1.74 MHz at ss_hot,
* 1.62 V (loop and ac benches, extracted).
XCMN XN FN sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* far-side assist FA_N, nfet pair comparing XN with OUT
* The XN side is twice as wide, so AN stays high (AX_N off) until XN falls about
* 20 mV below OUT. Its tail starves near the bottom of the swing, where the weak
* pull-up keeps AX_N off.
XMFA1a fa1 XN ftail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.6 as=1.6 pd=4 ps=4
XMFA1b fa1 XN ftail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.6 as=1.6 pd=4 ps=4
XMFA2 AN OUT ftail VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=1.6 as=1.6 pd=4 ps=4
XMFT1 ftail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFT2 ftail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFT3 ftail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFT4 ftail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFL1 fa1 fa1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFL2 AN fa1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFPU AN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42

* assist loop compensation
* The assist and AX_N form a loop of their own, closed through XN and so through
* loop A's own dominant pole. With no cap on AN it crossed near 140 MHz with no
* margin at ss_cold; a plain cap made a second integrator and left 5 to 27 deg
* (loop bench, ss_cold, schematic).
* The cap in series with 20 k (zero near 2 MHz) keeps the assist proportional
* around its crossover.
XCAN anz VDD sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XRAZ AN anz VSS sky130_fd_pr__res_high_po_0p35 l=21

* auxiliary device AX_N, in parallel with MA2
XMAX XN AN DN VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=0.5 ad=6.4 as=6.4 pd=16 ps=16


.ends half_n
