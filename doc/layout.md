# Drawn core: half_n and half_p

The drawn core is the output branch, the cells half_n and half_p. Both are drawn by one Magic Tcl script, layout/ragexc_core.tcl, which places the kit's generated devices (`magic::gencell sky130::...`) at explicit positions and wires them with paint, vias and labels. The two halves are complements of each other, so one set of procedures draws both: each device has a role (mirror input, follower, shifter, feed copy and so on), and a short table per cell at the top of the script gives each role its instance, type, W, L and fingers. `make layout` writes build/layout/half_n.gds and half_p.gds, and `make layout-png` writes the pictures doc/layout_half_n.png and doc/layout_half_p.png.

![half_n](layout_half_n.png)

## Floorplan

From the bottom edge up, each cell holds:

- The mirror's rail (VSS in half_n, VDD in half_p) in met3 along the bottom edge, with the output mirror over it. The mirror is one row: the input unit (M13 or M11) in the middle, five output units on each side and two dummy fingers at each end whose gate, source and drain are all on the rail. Every source and drain column is a stack of via1 and via2 up to two met3 straps under the row, the rail below the row's centre and OUT above it, and OUT continues through via3 into a met4 plate over the whole row down to the bottom edge. M13 and M11 share the source columns and straps of the output units.
- Channel 1: met1 tracks for the mirror gate, the mirror input, the sense tap and the sink bias, and band B's rail tap.
- Band B: the follower and the shifter side by side in the middle, same orientation, each in its own well with its body on its source (in half_n an isolated p-well, with the deep n-well's ring and divider tied to VDD; in half_p an n-well each). The bias stacks (cascode over sink) are on the left, the far-side assist pair (MFA1a, MFA2, MFA1b in that order) and its four tail devices on the right.
- Channel 2: met1 tracks for the loop nets.
- Band C: the four long copies (feed, diode, two fold copies) with one gate bar, the fold device, its gate replica, the auxiliary device, the assist loads (each over its pair device, drain column on drain column) and the pull device, then the two resistors in the substrate.
- Cc and the assist cap (cap_mim_m3_1, 78 x 78 um and 44 x 44 um) over bands B and C, and the other rail in met3 along the top edge.

Only met1 and met2 run under the caps: tracks are met1 and every device terminal reaches its track through a met2 riser. The caps are not over the output mirror, because the 8 mA straps there use met3 and met4, and the MIM's bottom plate is met3.

The sense tap is the mirror's OUT drain column next to the input unit. Its met2 strip goes straight up into the shifter's source bar and lands on the sense track, which takes it to the assist pair's OUT-side gate, so no load current flows in it. The input unit's drain columns are joined above the row and go up into the follower's source bar in the same way.

The P mirror is drawn with 10 um fingers (six per 60/1 unit), so that it stays one row of 70 fingers (90 um) like the N mirror. The long copies are one row in each cell: in half_p four fingers of 8 um each, under Cc; in half_n eight fingers of 16 um each (128/4), since 32 um fingers put p-diffusion more than 15 um from an n-tap (the kit's latch-up rule LU.3). In half_n that row sets the cell's width, and the area beside Cc over it is unused. Both differ from the 5 um fingers that the cells' junction estimates assume, and the extracted netlists carry the drawn junctions.

## Ports

The signal ports are met1 labels at the left edge. The mirror gate and the assist output come out twice (GN and FN, AN and AG), and the level above joins them.

| port (half_n / half_p) | layer | place |
| --- | --- | --- |
| OUT | met4 | bottom edge, under the mirror |
| VSS / VDD | met3 | bottom edge rail |
| VDD / VSS | met3 | top edge rail |
| XN / XP, FN / FP, GN / GP, AN, AG | met1 | left edge |
| VBN, VBNC, VBP, VBPC | met1 | left edge (VBPC in half_n and VBNC in half_p connect to nothing) |

## Strap budget

Design review R8 keeps every 8 mA path below 0.3 ohm from finger to pin, because capacitance-only extraction cannot see it. The layout script records each strap and via array of the OUT and rail paths as it draws them (build/layout/CELL_straps.tsv), and scripts/strap_budget.py adds them up with the sheet and contact resistances of the kit's ngspice model library, interconnect corners: rm1 to rm4 per square, rcl1 (mcon), rcvia, rcvia2 and rcvia3 per cut. It judges the typical corner and the high-resistance, low-capacitance corner, and `make layout` fails on a miss. A path starts at the finger's local interconnect, since the diffusion contacts belong to the device. Strips that collect current evenly along their length count half their resistance, and the rail path carries the mirror input's tenth as well (1.1 times 8 mA).

| cell | path | typical (ohm) | high resistance (ohm) |
| --- | --- | --- | --- |
| half_n | OUT | 0.113 | 0.253 |
| half_n | VSS | 0.105 | 0.237 |
| half_p | OUT | 0.055 | 0.103 |
| half_p | VDD | 0.051 | 0.097 |

Figures from `make layout` (scripts/strap_budget.py) at the commit that added this file. In half_n most of it is the mcon, via1 and via2 cuts of the 20 output drain columns; half_p has 30 of twice the length.

## Checks

`signoff run signoff/core.toml --only drc,lvs,pex` passes DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction for both cells. The script runs Magic's full DRC itself after writing the GDS and fails on an error, and it stops before writing anything if two met2 risers of different nets would share a column, or two of one net would end on one track less than a via apart.

| figure | half_n | half_p |
| --- | --- | --- |
| size (um) | 191.7 x 94.8 | 145.2 x 99.8 |
| area (um2) | 18173 | 14489 |
| wiring capacitance (fF) | 2216 | 2318 |

Figures from `signoff run signoff/core.toml` at the commit that drew half_n's feed copies at 128/4 and XCM at 22 x 22 um. On the extracted netlists the core bench reads 2.07 MHz at tt and 1.68 MHz at ss_hot, the least over the five corners (the lower of the two halves, row core_bandwidth, at least 1 MHz).

## Changing a device size

Edit the device's row in the table of its cell at the top of the script: W is the total width and the finger width is W over fingers, so keep fingers such that each finger stays within about 10 um. For example, a follower and shifter of 120/0.35 in half_n are

```
    follow   MA2    nfet_01v8_lvt     120    0.35 24
    shift    LSN    nfet_01v8_lvt     120    0.35 24
```

Every position follows from the sizes: bands grow, the cell widens when band C needs it, and the assist pair moves to clear band C's long copies. Then change the same device in cells/half_n.spice or cells/half_p.spice, run `make layout`, and `signoff extract signoff/core.toml half_n` for the match. If the riser check stops the build, the message names the two nets and the column. The mirror units (M13, M14, M11, M12) need an even number of fingers, so that units meet on source columns; the script stops otherwise.

## half_n

half_n for the replica loops is drawn by the procedures of the script's half_n section on top of the shared ones. From the bottom edge up it holds:

- The output mirror (M13 and M14a to M14j as 48 fingers of 5/0.5 um) with the VSS rail and the OUT straps, and channel 1 (GN, OUT, XN).
- Two identical rows of the follower MA2 and its replica LS_N in the order A BB A, A being MA2 and B being LS_N, with 45, 90 and 45 fingers of 10/0.5 um and two dummy fingers at each end (gate, source and body on XN). Each row is a common centroid on its own. Every block sits in an isolated p-well of its own with p-taps on three sides joined to its source (XN for MA2, OUT for LS_N), and each row has one deep n-well whose ring and dividers are tied to VDD. Sources go down and drains and LG go up, so channel 2 between the rows holds the first row's dn, dn_replica and LG and the second row's XN and OUT, and channel 4 the second row's drains and LG.
- The nfet tier on a VSS tap strip: MON under MONC, the 2/1 sinks under their cascodes (the fold's and the replica fold's alternate), the tails MOT1 and MOT2, the pair MOI1 and MOI2 and the reference diode MRD.
- Channel 3 and the pfet tier: MDN1 to MDN3, MDR1 to MDR3 and MLD as two rows of 28 fingers of 16/4 um, one diffusion each. The drain columns alternate between dn and dn_replica with MLD's four in the middle, and the second row swaps dn and dn_replica, so the fold's copies and the replica's share a centroid. Beside the first row are MA1 and MA1R side by side (4 fingers of 10/1 um each), MA1D, MOL1 and MOL2 in one diffusion, and MRP over MRPC. The resistors are in the substrate at the right, with their ends down in channel 3.
- Channel 5 (the second pfet row's drains) and the VDD rail along the top edge.

The caps are over the rows and tiers, never over the mirror. XCGO is at the left over the follower rows with its bottom plate on the mirror's OUT strap, XCMN is above it, XCCN to their right and XCZ and XCD at the right edge. XCCN's and XCZ's bottom plates come down on met3 to the VSS rail beside the mirror, and XCMN's bottom plate reaches XCCN's top plate through met4 (both FN). The top plates of XCGO and XCMN go to the spines at the left edge, those of XCZ and XCD to spines at the right edge. The XN tracks of channels 1 and 2 are 1 um wide and are joined by a 1.2 um met2 strap at the left of the follower rows, because XN carries the mirror's input current from the port.

| figure | half_n |
| --- | --- |
| size (um) | 223.6 x 119.2 |
| area (um2) | 26640 |
| wiring capacitance (fF) | 5296 |
| OUT path, typical / high resistance (ohm) | 0.113 / 0.253 |
| VSS path, typical / high resistance (ohm) | 0.105 / 0.237 |

Size and strap figures from `make layout`, area and wiring capacitance from `signoff run signoff/core.toml --only drc,lvs,pex`, at the commit that added this section. The caps set the width: XCGO, XCCN and XCZ side by side need 206 um beside the spine margin.

The drawing costs the N-half loop some phase. With half_n extracted and half_p as schematic, the loop bench reads pm_loop_a 60.9 deg at ff_hot and 70.9 deg at ss_cold, against 66.3 and 72.9 deg with both halves as schematic (row at least 50 deg). The extracted transfer bench at tt reads a gain of 9.99 A/A. Of dn's 521 fF of wiring, 206 fF is coupling to XN, mostly between the follower's own source and drain columns, and dn_replica (518 fF) has the same to OUT.
