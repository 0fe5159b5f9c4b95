# Control logic: routed block

The test-mode sequencer ragexc_ctrl (rtl/ragexc_ctrl.sv) is placed and routed by the kit's stock OpenROAD flow (ORFS, platform sky130hd), and the benches simulate the routed block as the kit's transistor-level cells. One script, flow/run.sh, does the whole job into a folder that it is given:

1. ORFS from synthesis (Yosys with read_slang) to the final layout, followed by ORFS's KLayout DRC.
2. OpenSTA in openroad, one session for each corner, on parasitics that OpenRCX extracts from the route.
3. The antenna check and an open-net count on the routed block.
4. The routed block as SPICE, from OpenROAD's write_cdl with the kit's sky130_fd_sc_hd.spice as masters.

`make logic` runs it into build/logic/flow and copies the netlist to build/logic/ragexc_ctrl.spice, which the function, testmode, reset, idle and startup benches include. The sign-off bench flow runs it again in its own run folder and prints the figures of the rows logic_setup_slack, logic_hold_slack and logic_route. Nothing is written under $FLOW_HOME or the sources. The flow takes about 60 s on two cores.

## Floorplan

The block is small, so the floorplan is set by utilization alone (flow/config.mk): 25% of a square core with a 2 um margin gives a die of about 62 x 62 um, which is just wide enough for the platform's met4 and met5 power stripes. The pins are VDD and VSS on met5 and the signals on met2 and met3, placed by the flow.

| Item | Count | Area (um²) |
|---|---|---|
| Flip-flops (dfrtp_1, dfstp_1) | 22 | 553 |
| Gates | 42 | 285 |
| Clock tree buffers | 8 | 80 |
| Port and repair buffers | 12 | 110 |
| Tap cells | 46 | 58 |
| Die | | 3832 |

The flow puts a buffer on every port except CLK (clkdlybuf4s15_1, as the flow chose), so each output is now a flip-flop followed by a buffer, and two buf_2 split the reset net. Counted through the cells, the routed block has 1140 transistors, against 891 in the netlist that the benches used before.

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
| ss_hot | ss_100C_1v60 | 9.374 | 0.607 |
| ss_cold | ss_n40C_1v60 | 9.260 | 0.620 |
| ff_cold | ff_n40C_1v95 | 9.805 | 0.148 |
| ff_hot | ff_100C_1v95 | 9.809 | 0.162 |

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

The routed block makes the transients slower, though. The testmode bench at tt took 1014 s of CPU time on the routed block against 441 s on the reader's netlist (two `signoff sim` runs on the same machine, each beside other runs), and 953 s at ss_cold. The port buffers and the clock tree switch at every clock edge and add 28% more transistors, but which of them costs the time has not been measured.

## Netlist for ngspice

write_cdl names the cells' ports in the kit's order, so the netlist needs only three fixes, which flow/cdl_spice.awk makes (tests/test_flow_netlist.py has its cases):

- "$" becomes "_" in instance names, because ngspice reads "$" as the start of a comment.
- Escaped bus brackets (count\[0\]) become underscores.
- The ports are put in the order of the ctrl instance in cells/ragexc.spice, after a check that the set is the same.

The kit's subcircuits of the cells that the block uses are then appended, so the file stands on its own like the one before it. The filler cells carry no devices and write_cdl leaves them out; the tap cells are empty subcircuits. The kit's cell netlists give no junction areas, so the logic's junction capacitance is still missing in the benches. Extracting the routed GDS with Magic would supply it, and has not been done.
