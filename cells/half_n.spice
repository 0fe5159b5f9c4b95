* ragexc N half: 1:10 nfet output mirror with its channel-length-modulation loop
* Units: nfet_01v8 W=2 L=1 and pfet_01v8_lvt W=4 L=1, each at 5 uA (I_b).
* Junctions: single finger ad=as=0.29*W, pd=ps=2*(W+0.29); wide devices drawn as 5 um fingers,
* the followers as 10 um fingers, ten to an instance, with the drains on the inner diffusions.
* FN and GN are one net in the top, as are LO and LG (the replica loop's output and the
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

* sense follower MA2, 1800/0.5 in eighteen instances
* G_N = OUT + VGS must stay 0.1 V under VDD at the top of the rout window, 1.11 V at
* ss_cold and 1.62 V. At 5 uA and VDS = 0.33 V this device needs 0.404 V there and
* 0.152 V at ff_hot; 1000/0.5 needed 0.427 V (device alone, schematic). Body on its
* own source in an isolated p-well: XN leaves OUT by up to 0.76 V while the half starts
* (cold-start transient, ss_cold, schematic), which would forward-bias a p-well shared
* with LS_N on OUT.
XMA2a dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2b dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2c dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2d dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2e dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2f dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2g dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2h dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2i dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2j dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2k dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2l dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2m dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2n dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2o dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2p dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2q dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMA2r dn LG XN XN sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* Ion returns the follower's unit from XN
* The long cascode cuts Ion's output conductance, which reaches OUT ten times, from 0.93
* to 0.39 uS at the bottom of the rout window (rout bench circuit, ss_hot, schematic).
XMONC XN VBNC on1 VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMON on1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* long pfet bias for the fold sources
XMLD VBPL VBPL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=20 as=20 pd=52 ps=52
XMLDC VBPL VBNC ld1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMLDN ld1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold: three long copies into dn, MA1 to FN, two units out of FN
* MA1 carries two units because the follower's 1800 um drain sits on dn and its pole is
* gm(MA1)/C(dn); the replica fold below is a copy and has the same pole.
XMDN1 dn VBPL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=20 as=20 pd=52 ps=52
XMDN2 dn VBPL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=20 as=20 pd=52 ps=52
XMDN3 dn VBPL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=20 as=20 pd=52 ps=52
XMA1a FN VGA dn VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMA1b FN VGA dn VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMFNC1 FN VBNC fn1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN1 fn1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFNC2 FN VBNC fn2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN2 fn2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* MA1 gate bias, replica diode under 35 k
* dn sits 0.18 V below VDD, the most room the follower can get.
XRGA VDD ga1 VSS sky130_fd_pr__res_high_po_0p35 l=37
XMA1D VGA VGA ga1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMGAC VGA VBNC ga2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMGA ga2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* dominant pole, Cc_N on the mirror gate
* 78 x 78 um (about 12 pF). At 60 x 60 loop A kept 63.5 deg at quiescent, ff_hot; at
* 78 x 78 it keeps 66.3 deg and the ac bench reads 1.91 MHz at ss_hot (loop and ac
* benches, schematic).
XCCN FN VSS sky130_fd_pr__cap_mim_m3_1 w=78 l=78

* Miller cap across M13
* Bottom plate (c1) on FN. 36 x 36 um (2.6 pF) is about MA2's gate capacitance, which
* sits on XN with G_N held, and carries loop A past the XN and dn poles.
XCMN XN FN sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* replica level shifter LS_N, a copy of MA2 on OUT
XLSNa dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNb dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNc dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNd dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNe dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNf dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNg dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNh dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNi dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNj dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNk dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNl dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNm dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNn dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNo dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNp dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNq dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XLSNr dn_replica LG OUT OUT sky130_fd_pr__nfet_01v8_lvt w=100 l=0.5 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5

* replica fold, a copy of the fold above
XMDR1 dn_replica VBPL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=20 as=20 pd=52 ps=52
XMDR2 dn_replica VBPL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=20 as=20 pd=52 ps=52
XMDR3 dn_replica VBPL VDD VDD sky130_fd_pr__pfet_01v8_lvt w=128 l=4 ad=20 as=20 pd=52 ps=52
XMA1Ra fn_replica VGA dn_replica VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMA1Rb fn_replica VGA dn_replica VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMFRC1 fn_replica VBNC fr1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR1 fr1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFRC2 fn_replica VBNC fr2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFR2 fr2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* fold node zero
* fn_replica integrates at DC, so the replica keeps its current wherever the second stage
* has to put LG, up to the rail. R_z (105 k) and C_z (6.1 pF) put the zero at 0.25 MHz,
* a fifth to a twelfth of the replica loop's crossover (1.32 to 2.94 MHz, loop bench,
* every corner, schematic). Above the zero the fold node is R_z.
XRZ fn_replica fz VSS sky130_fd_pr__res_high_po_0p35 l=105
XCZ fz VSS sky130_fd_pr__cap_mim_m3_1 w=55 l=55

* second stage: degenerated nfet pair, pfet mirror, output on the mirror side
* The 160 k between the sources holds the stage at 10 to 17 uS, so that the replica loop
* crosses well below the dn pole (near 9 MHz at ff_hot). XCD puts a phase-advancing zero near 4 MHz
* that wins back that pole's phase: the replica loop keeps 66.2 deg at ff_hot with it
* and 55.4 deg without (loop bench, schematic).
XMOI1 oa1 fn_replica os1 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMOI2 LO vref os2 VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XROD os1 os2 VSS sky130_fd_pr__res_high_po_0p35 l=160
XCD os1 os2 sky130_fd_pr__cap_mim_m3_1 w=11 l=11
XMOT1 os1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOT2 os2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMOL1 oa1 oa1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMOL2 LO oa1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* stage reference, a copy of the pair device 0.2 V up
* The tails then keep about 0.2 V at every corner. LO holds XN within 0.7 mV of OUT from
* 0.15 V (ff_hot, 1.62 V) up to 54 mV under VDD (ss_cold) (rout bench circuit swept past
* the window, schematic).
XMRP rp1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRPC vref VBPC rp1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRD vref vref rs VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRRS rs VSS VSS sky130_fd_pr__res_high_po_0p35 l=42

* gate to OUT
* Bottom plate (c1) on OUT. Above the replica loop's crossover LG follows OUT through it.
XCGO LG OUT sky130_fd_pr__cap_mim_m3_1 w=60 l=60

.ends half_n
