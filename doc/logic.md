# Control logic: routed block

The test-mode sequencer ragexc_ctrl (rtl/ragexc_ctrl.sv) is placed and routed by the kit's stock OpenROAD flow (ORFS, platform sky130hd), and the benches simulate the routed block as the kit's transistor-level cells. Magic also extracts the block from the final GDS, with the junction areas of every transistor and the capacitance of the wiring, and that netlist gave the same bench figures at tt (see Extracted block). One script, flow/run.sh, does the whole job into a folder that it is given:

1. ORFS from synthesis (Yosys with read_slang) to the final layout, followed by ORFS's KLayout DRC.
2. OpenSTA in openroad, one session for each corner, on parasitics that OpenRCX extracts from the route.
3. The antenna check and an open-net count on the routed block.
4. The routed block as SPICE, from OpenROAD's write_cdl with the kit's sky130_fd_sc_hd.spice as masters.
5. The routed block as extracted by Magic from the final GDS, checked against the netlist of step 4 by its count of transistors.

`make logic` runs it into build/logic/flow and copies the netlist of step 4 to build/logic/ragexc_ctrl.spice, which the function, testmode, reset, idle and startup benches include, and the extracted one to build/logic/ragexc_ctrl.ext.spice. The sign-off bench flow runs it again in its own run folder and prints the figures of the rows logic_setup_slack, logic_hold_slack and logic_route. Nothing is written under $FLOW_HOME or the sources. The flow takes about 70 s on two cores, of which the extraction takes about 1 s.

## Floorplan

The block is small, so the floorplan is set by utilization alone (flow/config.mk): 25% of a square core with a 2 um margin gives a die of about 62 x 62 um, which is just wide enough for the platform's met4 and met5 power stripes. The pins are VDD and VSS on met5 and the signals on met2 and met3, placed by the flow.

| Item | Count | Area (um²) |
|---|---|---|
| Flip-flops (dfrtp_1, dfstp_1) | 22 | 553 |
| Gates | 46 | 290 |
| Clock tree buffers and loads (clkbuf_8, clkbuf_1) | 7 | 76 |
| Repair buffers (buf_2, clkdlybuf4s15_1) | 4 | 25 |
| Tap cells | 46 | 58 |
| Die | | 3854 |

The flow puts no buffer on the ports (DONT_BUFFER_PORTS), so most outputs come straight from their flip-flops. Repair still adds four buffers: a clkdlybuf4s15_1 behind RST_N, two buf_2 that split the reset net, and one buf_2 in front of EN_TEST. Counted through the cells, the routed block has 1080 transistors, and Magic finds the same number in the layout.

## Constraints

flow/constraint.sdc holds the constraints for both the flow and the timing. Every delay is derated by 5% (0.95 early, 1.05 late).

| Pin | Constraint | Why |
|---|---|---|
| CLK | 100 ns (10 MHz), 0.2 ns setup and 0.05 ns hold uncertainty | |
| TEST_I, TEST_O | at most 10 ns to the first synchroniser stage, no hold check | asynchronous, so only the wire to the first flop is bounded |
| RST_N | released 10 to 60 ns after a rising clock edge, recovery and removal timed | see below |
| Outputs | valid 50 ns after the clock edge, 50 fF load | the switch gates of the test path and their wiring |
| Inputs | driven by a buf_2 | |

RST_N is asynchronous and clears every register at once, so its assertion needs no timing. Its release does, because a release close to a clock edge can leave some registers in reset for one clock longer than others. We time recovery and removal against a release between 10 and 60 ns after a rising edge, which the benches keep (they release RST_N 14 or 51 ns after one). A system that releases RST_N at any time needs a reset synchroniser in front of the block.

## Timing and checks

The routed block is timed at both ends of the kit's slow and fast views, one corner at a time, with max RC at the slow corners and min RC at the fast ones (the kit's OpenRCX rules rules.openrcx.sky130A.{max,min}.calibre). The slow views stop at 100 C and the fast ones at 1.95 V, the nearest to the specification's 125 C and 1.98 V. The flow itself repairs at ss_100C_1v60 and ff_n40C_1v95 with a 0.1 ns margin for setup and hold.

Figures from the flow bench (`signoff sim signoff/ragexc.toml flow --corner tt`; the bench has no corners and times its own), routed block:

| Corner | Liberty | Setup slack (ns) | Hold slack (ns) |
|---|---|---|---|
| ss_hot | ss_100C_1v60 | 9.713 | 0.626 |
| ss_cold | ss_n40C_1v60 | 9.638 | 0.642 |
| ff_cold | ff_n40C_1v95 | 9.924 | 0.154 |
| ff_hot | ff_100C_1v95 | 9.931 | 0.168 |

The least setup slack is the 10 ns bound on TEST_I and TEST_O, and the least hold slack is from the first to the second stage of a synchroniser at the fast corners. Register-to-register paths have more than 90 ns.

route_violations is the sum of five counts, and each was 0 in the same run:

| Count | Source |
|---|---|
| route_drc_violations | the detailed router's report (5_route_drc.rpt) |
| klayout_drc_violations | ORFS's KLayout DRC of the final GDS (6_drc_count.rpt) |
| antenna_violations | check_antennas on the routed block |
| open_nets | signal nets with two or more pins and no wire |
| electrical_violations | max slew, capacitance and fanout, summed over the four corners |

A missing report, an unparsed count or a corner with no constrained path stops the script with an error, so the bench never prints a figure that it did not read.

## Benches on the routed block

The larger netlist moved the benches' figures very little, at most 1 mV on a rail margin. The transistor-level check of the sequence alone (benches/blocks/ctrl.sp, tt) reported 3 S phases, 2 R phases and no failure. Runs with `signoff sim ... --samples 0`, half_n and half_p extracted and the rest schematic, against the same figures of the full sign-off run on commit 0992b42, whose benches included the netlist of the earlier hand-written Verilog reader:

| Bench, corner | Figure | Reader's netlist | Routed block |
|---|---|---|---|
| function, tt | iout_amplitude_ma | 7.9723 | 7.9723 |
| testmode, tt | in_rail_margin_v | 0.59202 | 0.59214 |
| testmode, tt | test_gain_error_pct | -0.16325 | -0.16325 |
| testmode, ss_cold | in_rail_margin_v | 0.53268 | 0.53271 |
| testmode, ss_cold | test_gain_error_pct | -0.02575 | -0.02575 |
| reset, tt | reset_in_rail_margin_v | 0.55153 | 0.55254 |
| reset, tt | reset_iout_error_pct | -0.03691 | -0.03691 |

These figures are from the routed block by cells before the flow stopped buffering the ports (a 19 us testmode bench). With the port buffers and 28 % more transistors than the reader's netlist, the testmode bench at tt took 1014 s of CPU time against 441 s (two `signoff sim` runs on the same machine, each beside other runs). Without the port buffers, and with the testmode bench cut to 10 us, it took 467 s at ss_cold.

## Netlist for ngspice

write_cdl names the cells' ports in the kit's order, so the netlist needs only three fixes, which flow/cdl_spice.awk makes (tests/test_flow_netlist.py has its cases):

- "$" becomes "_" in instance names, because ngspice reads "$" as the start of a comment.
- Escaped bus brackets (count\[0\]) become underscores.
- The ports are put in the order of the ctrl instance in cells/ragexc.spice, after a check that the set is the same.

The kit's subcircuits of the cells that the block uses are then appended, so the file stands on its own. The filler cells carry no devices and write_cdl leaves them out, and the tap cells are empty subcircuits. The kit's cell netlists give no junction areas, so this netlist has no junction capacitance and no wiring.

## Extracted block

flow/extract.tcl reads 6_final.gds into Magic with the kit's cells in it, extracts each cell and the top, and writes the block flat with ext2spice. We extract capacitance only, to ground and between nets, and no resistance, because the wires of a 62 um block add far less delay than the cells. ext2spice runs with -d, which shares the junction area and perimeter of a node among the transistors on it. Without -d, Magic puts the whole of a node on one transistor and writes zero for the others. That is the same capacitance on every signal node, but it would hide a missing area from the check below.

| Item | Count or total |
|---|---|
| Transistors (nfet_01v8, special_nfet_01v8, pfet_01v8_hvt) | 456, 84, 540 |
| Capacitors (zero values left out) | 2383 |
| Capacitance of the signal nets to VDD and VSS | 372 fF |
| Coupling capacitance between signal nets | 182 fF |
| Capacitance between VDD and VSS | 552 fF |
| Junction area of drains and sources on signal nets | 145 um² |

The largest loads are the reset net behind the first buf_2 (31 fF) and the clock tree outputs (11 to 18 fF each). Magic names the internal nodes after the cell instances (sky130_fd_sc_hd__dfrtp_1_12/a_27_47#), since the GDS holds no instance names of the netlist. Magic writes the capacitors in a different order from run to run, with the same values.

flow/ext_spice.awk turns Magic's output into a block for ngspice (tests/test_flow_netlist.py has its cases):

- The ports are put in the order of the ctrl instance in cells/ragexc.spice, after a check that the set is the same.
- The "$" comments that Magic puts on some capacitors are dropped, and so are the capacitors of value 0.
- Every transistor must be one of the kit's subcircuits above, with w, l, ad, as, pd and ps all positive, and any other card stops the script.

Widths and lengths come out in microns and areas in um², as the kit's models expect under their scale option (w=0.42 l=0.15 ad=0.0441). The flow script then counts the transistors of the write_cdl netlist through its cells and stops if Magic found a different number.

To simulate the extracted block, copy build/logic/ragexc_ctrl.ext.spice over build/logic/ragexc_ctrl.spice. Runs with `signoff sim signoff/ragexc.toml BENCH --corner tt --samples 0` on the same routed block, half_n and half_p extracted and the rest schematic, one run of each netlist on the same machine beside other runs:

| Bench, tt | Figure | Cells | Extracted | Run time, cells (s) | Run time, extracted (s) |
|---|---|---|---|---|---|
| function | iout_amplitude_ma | 7.972294 | 7.972309 | 131 | 193 |
| testmode | test_gain_error_pct | -0.2232099 | -0.2232099 | 426 | 620 |
| testmode | in_rail_margin_v | 0.591980 | 0.591982 | | |
| reset | reset_in_rail_margin_v | 0.548934 | 0.548969 | 306 | 397 |
| reset | reset_iout_error_pct | -0.03690868 | -0.03690868 | | |

The junctions and the wiring move no figure by more than 0.04 mV or 2 ppm at tt, while every bench runs 1.3 to 1.5 times longer (the function bench stores 5515 time points against 4301). A whole CI run with the extracted block in every bench took 2620 s, of which the testmode bench alone took 5237 s of CPU time over its five corners. A later run of the function bench at tt took 148 s by cells, 212 s extracted and 179 s extracted without the coupling capacitance (each figure the same, iout_amplitude_ma 7.9723). The benches therefore keep the netlist by cells, and the slow and fast corners have not been run on the extracted block.
