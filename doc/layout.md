# Drawn core: half_n and half_p

The drawn core is the output branch, the cells half_n and half_p. Both are drawn by one Magic Tcl script, layout/ragexc_core.tcl, which places the kit's generated devices (`magic::gencell sky130::...`) at explicit positions and wires them with paint, vias and labels. The procedures at the top of the script draw what both halves share: the output mirror, tap strips, routing channels of met1 tracks reached by met2 risers, the spines that join a net's channels, the strap records and the shape check. Below them each cell has a section of its own that places its devices and calls them. `make layout` writes build/layout/half_n.gds and half_p.gds with their strap records, and `make layout-png` writes the pictures doc/layout_half_n.png and doc/layout_half_p.png.

![half_n](layout_half_n.png)

![half_p](layout_half_p.png)

## Floorplan

The cells are built in horizontal bands. In half_p, from the bottom edge up:

- VDD in met3 along the bottom edge, with the output mirror over it. The mirror is one row of 70 fingers of 10/1 (six per 60/1 unit): M11 in the middle, five M12 units on each side and two dummy fingers at each end whose gate, source and drain are all on VDD. Every source and drain column is a stack of via1 and via2 up to two met3 straps under the row, VDD below the row's centre and OUT above it, and OUT continues through via3 into a met4 plate over the whole row down to the bottom edge. M11 shares the source columns and straps of the output units.
- Channel 1: tracks for GP, XP and OUT.
- The follower pair: MB2 and its replica LS_P, each 2400/0.35 as 96 fingers of 25 um, in one n-well on OUT with an n-tap strip below and above. They are nine blocks in a one-dimensional common centroid, B AA BB AA BB AA BB AA B, where each letter is 12 fingers, A is MB2 and B is LS_P. Every block has the same orientation, and the row ends in two dummy fingers at each side with gate, source and drain on OUT. Sources go down into channel 1 (MB2's to XP, LS_P's to OUT), drains go up into channel 2, and the LG gate bars cover both rows of gate contacts.
- Channel 2: tracks for LG, DP and dp_replica.
- The pfet tier, in one n-well on VDD. On the left are the three 4/1 units on VBP under their VBPC cascodes (MLDP, MGB, MVR). Next come the second stage's loads along the top of the tier, with their sources on the upper n-tap strip: MSX, the sixteen 4/2 diodes in one row in the order sa, sb, sa by 4, 8 and 4 fingers, and MSO. Then the four 40/2 sources on PBG stand under their 40/2 cascodes on PBC (MPB, MOP, MFP and MRF, so that FP's unit sits next to its copy), each four fingers of 10 um. The four resistors stand in the substrate to the right of the well with both ends at the top, RFOLD (12 segments) first beside MRF, then RPB (4), RGB and RVR (2 each).
- Channel 3: 21 tracks for the bias and loop nets, fp_replica lowest.
- The nfet tier, between p-tap strips. The fold's two sinks (MDP1, MDP2), their copies (MRD1, MRD2) and the VBNL diode (MLD) are one diffusion of ten 16/4 fingers whose drains read DP, dp_replica, VBNL, dp_replica, DP from left to right, so the copies and the sinks share one centroid. To its right are MSXD and MSN on a shared source, MPBNC under MPBN and MVD. Under MRF and RFOLD stand MB1R, MB1 beside its copy MRB1, and the second stage's pair on a shared source with MST above it.
- VSS in met3 along the top edge, over the upper p-tap strip and joined to it about every 10 um.

The three caps (cap_mim_m3_1) lie over the pair and the tiers: XCLG (50 x 50 um) and XCM (30 x 30 um) in a column on the left and Cc (XCCP, 78 x 78 um) on the right. None of them covers the output mirror, because the 8 mA straps there use met3 and met4 and the MIM's bottom plate is met3. Under the caps the wiring is met1 tracks and met2 risers, and met3 and met4 carry only the caps' own plate connections. XCLG's bottom plate reaches the mirror's OUT strap through a met3 strip, Cc's bottom plate reaches the VDD rail beside the mirror, and a met4 strip joins XCM's bottom plate contact to Cc's top plate (both FP). LG, XP and FP reach their spines through met4 and met3 tabs.

A net with pieces in more than one channel is joined by a vertical met2 spine in the 12 um margin at the left edge, and the VDD and VSS spines also land on their rails. The sense tap is the mirror's OUT drain column next to M11: it rises straight into channel 1's OUT track, which feeds LS_P's sources and the pair's well, so no load current flows in it. M11's drain columns are joined above the row and rise into the XP track in the same way.

The replica loop's phase margin is sensitive to wiring on its inner nodes, and the drawing is arranged for it. fp_replica sat at 200 kohm (now 150 kohm) and cost about a quarter of a degree per fF at ss_cold, so MRF, RFOLD, MRB1 and MSB are placed within 15 um of each other and fp_replica takes the lowest track of channel 3. The cascodes of the 40/2 devices carry met1 only at the ends of their columns that are wired. The second stage's loads sit at the top of their tier and rise once per diode group, and in the follower pair each source column carries met1 only over its lowest 8 % and each drain column only over its highest 8 %. Full met1 columns there put 0.32 pF between dp_replica and OUT and 0.28 pF between DP and XP, against 0.14 pF and 0.11 pF now. The note on the replica loop's wiring gives the measurements.

In half_n, from the bottom edge up:

- The output mirror (M13 and M14a to M14j as 48 fingers of 5/0.5 um) with the VSS rail and the OUT straps, and channel 1 (GN, OUT, XN).
- Two identical rows of the follower MA2 and its replica LS_N in the order A BB A, A being MA2 and B being LS_N, with 45, 90 and 45 fingers of 10/0.5 um and two dummy fingers at each end (gate, source and body on XN). Each row is a common centroid on its own. Every block sits in an isolated p-well of its own with p-taps on three sides joined to its source (XN for MA2, OUT for LS_N), and each row has one deep n-well whose ring and dividers are tied to VDD. Sources go down and drains and LG go up, so channel 2 between the rows holds the first row's dn, dn_replica and LG and the second row's XN and OUT, and channel 4 the second row's drains and LG.
- The nfet tier on a VSS tap strip: MON under MONC, the 2/1 sinks under their cascodes (the fold's and the replica fold's alternate), the tails MOT1 and MOT2, the pair MOI1 and MOI2 and the reference diode MRD.
- Channel 3 and the pfet tier: MDN1 to MDN3, MDR1 to MDR3 and MLD as two rows of 28 fingers of 16/4 um, one diffusion each. The drain columns alternate between dn and dn_replica with MLD's four in the middle, and the second row swaps dn and dn_replica, so the fold's copies and the replica's share a centroid. Beside the first row are MA1 and MA1R side by side (4 fingers of 10/1 um each), MA1D, MOL1 and MOL2 in one diffusion, and MRP over MRPC. The resistors are in the substrate at the right, with their ends down in channel 3.
- Channel 5 (the second pfet row's drains) and the VDD rail along the top edge.

The caps are over the rows and tiers, never over the mirror. XCGO is at the left over the follower rows with its bottom plate on the mirror's OUT strap, XCMN is above it, XCCN to their right and XCZ and XCD at the right edge. XCCN's and XCZ's bottom plates come down on met3 to the VSS rail beside the mirror, and XCMN's bottom plate reaches XCCN's top plate through met4 (both FN). The top plates of XCGO and XCMN go to the spines at the left edge, those of XCZ and XCD to spines at the right edge. The XN tracks of channels 1 and 2 are 1 um wide and are joined by a 1.2 um met2 strap at the left of the follower rows, because XN carries the mirror's input current from the port.

Of dn's 521 fF of wiring, 206 fF is coupling to XN, mostly between the follower's own source and drain columns, and dn_replica (518 fF) has the same to OUT. The caps set half_n's width: XCGO, XCCN and XCZ side by side need 206 um beside the spine margin.

The drawn finger widths are not always the schematic's (in half_p 25 um in the pair against 60 um units, 10 um fingers for the 40/2 devices, 16 um for the 32/4 sinks; in half_n 5 um mirror fingers against 20 um units and 16 um fold fingers against 128 um devices). The match adds parallel fingers up, and the extracted netlists carry the drawn junctions.

## Ports

The signal ports are met1 labels at the left edge, on the first track of each net. The mirror gate comes out as GP and FP, and the level shift's output and the follower's gate as LO and LG. The level above joins each pair.

| port (half_p / half_n) | layer | place in half_p | place in half_n |
| --- | --- | --- | --- |
| OUT | met4 | bottom edge, under the mirror | bottom edge, under the mirror |
| XP / XN | met1 | left edge | left edge |
| FP / FN | met1 | left edge | left edge |
| GP / GN | met1 | left edge | left edge |
| LO | met1 | left edge | left edge |
| LG | met1 | left edge | left edge |
| VBN, VBNC, VBP, VBPC | met1 | left edge | left edge |
| VDD | met3 | bottom edge rail | top edge rail |
| VSS | met3 | top edge rail | bottom edge rail |

The port order is OUT XP FP GP LO LG VBN VBNC VBP VBPC VDD VSS in half_p and OUT XN FN GN LO LG VBN VBNC VBP VBPC VDD VSS in half_n.

## Strap budget

Design review R8 keeps every 8 mA path below 0.3 ohm from finger to pin, because capacitance-only extraction cannot see it. The layout script records each strap and via array of the OUT and rail paths as it draws them (build/layout/CELL_straps.tsv), and scripts/strap_budget.py adds them up with the sheet and contact resistances of the kit's ngspice model library, interconnect corners: rm1 to rm4 per square, rcl1 (mcon), rcvia, rcvia2 and rcvia3 per cut. It judges the typical corner and the high-resistance, low-capacitance corner, and `make layout` fails on a miss. A path starts at the finger's local interconnect, since the diffusion contacts belong to the device. Strips that collect current evenly along their length count half their resistance, and the rail path carries the mirror input's tenth as well (1.1 times 8 mA).

| cell | path | typical (ohm) | high resistance (ohm) |
| --- | --- | --- | --- |
| half_n | OUT | 0.113 | 0.253 |
| half_n | VSS | 0.105 | 0.237 |
| half_p | OUT | 0.055 | 0.103 |
| half_p | VDD | 0.051 | 0.097 |

Figures from `make layout` (scripts/strap_budget.py) on the drawing of this text. Most of it is the mcon, via1 and via2 cuts and the met2 strips of the output drain columns.

## Checks

The script runs Magic's full DRC itself after writing the GDS and fails on an error. Before it writes anything it also stops if two metal shapes of different nets touch or come closer than the layer's spacing, naming both nets and the place. `signoff run signoff/core.toml --only drc,lvs,pex` checks DRC with the kit's KLayout deck and Magic's full rules, the match against cells/half_n.spice and cells/half_p.spice, and the extraction.

The benches of signoff/ragexc.toml simulate the netlist that `make layout` writes for each cell (build/layout/half_n.spice and half_p.spice): Magic's flat, capacitance-only extraction (layout/extract.tcl), with the fingers of each device that share nets and geometry merged into one instance with m = mult = their count (scripts/merge_fingers.py). That gives 47 transistors in half_n where Magic writes 511 fingers, and 54 in half_p for 343, with every capacitor kept. For a netlist named this way, signoff's help on drawn layouts asks that it match the schematic and hold at least half of the capacitance of signoff's own extraction. The core bench of signoff/core.toml runs on signoff's own extraction, finger by finger. Why, and what it changed: the note on CI time and the drawn fingers.

| figure | half_n | half_p |
| --- | --- | --- |
| size (um) | 223.6 x 119.2 | 150.0 x 106.9 |
| area (um2) | 26640 | 16036 |
| Magic DRC errors (script) | 0 | 0 |
| DRC (KLayout and Magic) | no violation | no violation |
| LVS | 91 devices and 12 ports match | 146 devices and 12 ports match |
| wiring capacitance (fF) | 5296 | 3499 |

Figures from `make layout` and `signoff run signoff/core.toml --only drc,lvs,pex` on the drawing of this text. The largest wiring capacitances lie between the nets of the caps' plates, FP to VDD (532 fF) and LG to OUT (352 fF), where they add to Cc and XCLG. Inside the pair, 144 fF are left between dp_replica and OUT and 114 fF between DP and XP, in the local interconnect of neighbouring source and drain columns.

The drawing costs the replica loops and loop A some phase, mostly through wiring on the replica folds' nodes. With half_p drawn as described and half_n as schematic, the P replica loop read 53.41 deg at ss_cold against 64.2 deg on the schematic (loop bench, worst of the 21 points): fp_replica then sat at 200 kohm with 21.1 fF of wiring, part of it to Cc's bottom plate above. With both halves extracted it read 52.84 deg (loop bench, ss_cold, extracted), so RFOLD was shortened to 150 um, which moves fp_replica's pole up by a third and still leaves the stage's DC gain three times what 1 % of replica current needs. The loop bench with both halves extracted then reads 62.79 deg for pm_loop_b at ss_cold and 60.86 deg for pm_loop_a at ff_hot, the worst corners (loop bench, extracted, before the last change to input_ab's shifts; the README gives the figures of the final run). In half_n, 206 of dn's 521 fF of wiring couple to XN (extraction of half_n, `signoff run signoff/core.toml --only pex`).

## Changing a device size

The sizes are set in the procedure that draws each group, in the half_p section of the script:

| group | procedure | setting |
| --- | --- | --- |
| MB2 and LS_P | pair_p | finger width w, length l, and the block sequence seq (device and fingers per block) |
| 40/2 sources and cascodes | tier_p_half_p | finger width wf (four fingers each) |
| 4/1 units, second stage loads | tier_p_half_p | the mos calls in their loops |
| resistors | tier_p_half_p | length and segment count in the resistor list |
| fold sinks, copies and VBNL diode | tier_n_half_p | finger width wd (two fingers on each drain) |
| MB1, copies, pair, sinks | tier_n_half_p | the mos calls |
| caps | caps_p | the mim calls |
| output mirror | half_p | the mirror call: finger width, length, fingers per unit |

For example, MB2 and LS_P at 1920/0.35 each are the same 96 fingers at 20 um, so only `set w 20.0` in pair_p changes. Positions follow from the sizes: the bands grow and the tracks follow. Then change the same devices in cells/half_p.spice, run `make layout`, and `signoff run signoff/core.toml --only drc,lvs,pex` for the match. If the shape check stops the build, its message names the two nets, the layer and the place. Two risers in one column usually cause it, and reordering the channel's tracks (the list in the channel call in half_p) or moving one device by a column pitch cures it. The mirror units need an even number of fingers, so that units meet on source columns, and the script stops otherwise.
