* ragexc class-AB input: translinear pair and the two cascoded turnaround mirrors
* Units: nfet_01v8 W=2 L=1 and pfet_01v8_lvt W=4 L=1, each at 5 uA.
* Junctions: single finger ad=as=0.29*W, pd=ps=2*(W+0.29); wide devices drawn as 8 um fingers.

.subckt input_ab XIN XN XP VMID VBN VBNC VBP VBPC VDD VSS

* translinear bias branch, 10 uA each side
* The common source node sits on VMID, so the two sources' mismatch goes there
* and XIN rests at mid-supply. Uncascoded units: only Iq depends on them.
XMSP1 VG2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSP2 VG2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1 VG2 VG2 VMID VMID sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=10 as=10 pd=26 ps=26
XM3 VG4 VG4 VMID VMID sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=38 as=38 pd=96 ps=96
XMSN1 VG4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMSN2 VG4 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* followers on XIN
* Isolated p-well and own n-well with the body on the source, matched to M1 and M3,
* so the pair's VGS carries no body effect at mid-supply.
XM2 TN VG2 XIN XIN sky130_fd_pr__nfet_01v8_lvt w=64 l=1 ad=10 as=10 pd=26 ps=26
XM4 TP VG4 XIN XIN sky130_fd_pr__pfet_01v8_lvt w=240 l=1 ad=38 as=38 pd=96 ps=96

* pmos turnaround, I2 into XN
* Low-voltage cascode on both sides. The cascode gate VPT is TN shifted down by the
* shift current through RTP, so the mirror devices keep their VSD from 10 uA at
* quiescent to 0.8 mA at the peak. At 125 C and low current the diode's own VSG
* (0.17 V at fs_hot) is less than that shift, so MPDC runs in triode, MPD sits below
* MPL's VSD and DIBL turns the gap into ratio: 4.97 % at 0.2 mA, fs_hot, with 240/2
* devices and 0.3 V of shift. At L = 3 the mirror has less DIBL and more VSG, and the
* cascodes at twice the width need less VSG, which leaves 1.2 % or less there
* (input_ab alone, schematic).
* 720 um2 per mirror device.
XMPD AP TN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=3 ad=38.4 as=38.4 pd=96 ps=96
XMPDC TN VPT AP AP sky130_fd_pr__pfet_01v8_lvt w=480 l=2 ad=76.8 as=76.8 pd=192 ps=192
XMPL BP TN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=240 l=3 ad=38.4 as=38.4 pd=96 ps=96
XMPLC XN VPT BP BP sky130_fd_pr__pfet_01v8_lvt w=480 l=2 ad=76.8 as=76.8 pd=192 ps=192

* pmos cascode gate shift, 0.22 V at 1.62 V
* MPL's VSD must not fall below 0.2 V at the idle end (review case C3), and MPLC needs
* what is left of 0.51 V at the top of the rout window at 1.62 V, where its conductance
* at 125 C doubles for every 50 mV less. So the shift comes from the shift current
* below and not from a unit: it then follows neither the resistor's corner nor its
* temperature. XCBP carries TN onto VPT above a few hundred kHz: VPT alone on RTP
* lagged TN, and at the N half's peaks the turnaround rang near 12 MHz.
XRTP TN VPT VSS sky130_fd_pr__res_high_po_0p35 l=54
XCBP VPT TN sky130_fd_pr__cap_mim_m3_1 w=32 l=32
XMVP1 vp1 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=2.56 as=2.56 pd=6.4 ps=6.4
XMVP1C TN vpc vp1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* MVN1 sinks 1/16 more than MVP1 sources, and MPD carries the difference, so the idle
* leg keeps a few tenths of a uA and leaves its cutoff quickly at the crossover.
XMVN1C VPT VBNC vn1 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVN1 vn1 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=17 l=4 ad=2.72 as=2.72 pd=6.8 ps=6.8

* nmos turnaround, I4 out of XP
* Cascodes at twice the width and a smaller shift, as on the pmos side. 160 um2 per
* mirror device.
XMND AN TP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=12.8 as=12.8 pd=32 ps=32
XMNDC TP VNT AN AN sky130_fd_pr__nfet_01v8_lvt w=160 l=2 ad=25.6 as=25.6 pd=64 ps=64
XMNL BN TP VSS VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=2 ad=12.8 as=12.8 pd=32 ps=32
XMNLC XP VNT BN BN sky130_fd_pr__nfet_01v8_lvt w=160 l=2 ad=25.6 as=25.6 pd=64 ps=64

* nmos cascode gate shift, 0.24 V at 1.62 V, bypassed by XCBN as on the pmos side
XRTN VNT TP VSS sky130_fd_pr__res_high_po_0p35 l=59.5
XCBN VNT TP sky130_fd_pr__cap_mim_m3_1 w=32 l=32
* MVP2 sources 1/16 more than MVN2 sinks, the nmos leg's own keep-alive through MND
XMVP2 vp2 vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=17 l=4 ad=2.72 as=2.72 pd=6.8 ps=6.8
XMVP2C VNT vpc vp2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMVN2C TP VBNC vn2 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVN2 vn2 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=2.56 as=2.56 pd=6.4 ps=6.4

* shift current, VDD - VMID over RREF
* RREF is the shifts' own resistor type, so each shift is VMID times a ratio of
* resistors and grows with the supply, where the legs have more room. MVC runs at
* about 1/20 of MVA's current density, so VS sits above VMID by the pair's VSG
* difference, which grows with temperature: the shifts fall by 3 to 4 % from -40 to
* 125 C, which the legs need at 125 C and c3 allows. MVC and MVA share one n-well on
* VMID.
XMVG vg VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVC vg vg VMID VMID sky130_fd_pr__pfet_01v8_lvt w=200 l=1 ad=32 as=32 pd=80 ps=80
XMVA vn vg vs VMID sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRREF VDD vs VSS sky130_fd_pr__res_high_po_0p35 l=176

* nmos master and the feed of the pmos master
* On the units' cascode gate, which leaves the master and its copies near 0.2 V of VDS.
XMVNC vn VBNC vnm VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVN vnm vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=2.56 as=2.56 pd=6.4 ps=6.4
XMVN3C vpc VBNC vn3 VSS sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMVN3 vn3 vn VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=4 ad=2.56 as=2.56 pd=6.4 ps=6.4

* pmos master, self-biased cascode as in the bias tree
* RV leaves the master and its copies about 0.2 V of VSD.
XMVM vpm vp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=2.56 as=2.56 pd=6.4 ps=6.4
XMVMC vp vpc vpm VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRV vp vpc VSS sky130_fd_pr__res_high_po_0p35 l=44

.ends input_ab
