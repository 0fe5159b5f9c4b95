# ragexc

ragexc is a class-AB excitation current output stage for an industrial sensor-interface chip, on SKY130 with 1.8 V devices only. It drives a bipolar current of up to ±8 mA peak into RTD and strain-gauge bridges returned to mid-supply, with a current gain of 10 A/A and an output impedance above 500 kΩ, from one supply of 1.62 to 1.98 V over -40 to 125 °C.

The output is two 1:10 current mirrors, an nfet one (M13:M14) that sinks and a pfet one (M11:M12) that sources. What sets the design apart is how each mirror keeps its ratio with only 0.41 V across the output device at 1.62 V. A two-transistor loop drives the mirror gate, and its source follower holds the mirror's input drain at the output voltage, so both devices of the mirror see the same VDS and the channel-length modulation of the output device cancels, in saturation and in triode alike. The follower's gate comes from a replica loop: a copy of the follower with its source on the output and its drain in a copy of the follower's fold carries the follower's current at the follower's VDS, and a second stage drives the shared gate from rail to rail until it does. Follower and replica then part by no density, length or corner, so the follower holds its drain on the output over the whole swing and no far-side assist is needed.

## Block diagram

```
            IREF 10 uA (bench)
                |
          +-----v-----+  VBN, VBNC (= IREF net), VBP, VBPC
          |   bias    |-----------------------------------------------+
          +-----------+  ITEST (0.4 mA, into XIN), ITEST_REF          |
   IN --[tg_in]--+----- XIN                                            |
         [park]  |       |                                             |
        to VMID  |  +----v------+   I_N = I2 (pushed)   +-----------v----+
                 |  | input_ab  |---------------------->| half_n M13:M14 |--+
                 |  | M1..M4 +  |   I_P = I4 (pulled)   | half_p M11:M12 |  +--> OUT
                 |  | turnaround|<----------------------| mirror, replica|--+     |
                 |  +-----------+                       +----------------+   [tg_sense]
                 |                                                              |
 TEST_I TEST_O CLK RST_N --> ragexc_ctrl --> switch enables        S (R_u/10)  R (R_u)
                                                                         |        |
 ATEST <--[tg_s / tg_r]-- S or R in turn, PHASE tells which              +- VMID -+
```

| Block | File | Ports |
|---|---|---|
| bias | cells/bias.spice | IREF EN_TEST VBN VBP VBPC ITEST ITEST_REF VDD VSS |
| input_ab | cells/input_ab.spice | XIN XN XP VMID VBN VBNC VBP VBPC VDD VSS |
| half_n | cells/half_n.spice | OUT XN FN GN LO LG VBN VBNC VBP VBPC VDD VSS |
| half_p | cells/half_p.spice | OUT XP FP GP LO LG VBN VBNC VBP VBPC VDD VSS |
| test_path | cells/test_path.spice | IN XIN OUT VMID ATEST ITEST_REF EN_IN PARK_IN EN_SENSE SEL_S SEL_R VDD VSS |
| ragexc_ctrl | rtl/ragexc_ctrl.sv | CLK RST_N TEST_I TEST_O EN_IN PARK_IN EN_TEST EN_SENSE SEL_S SEL_R PHASE |
| ragexc_core | cells/ragexc_core.spice | VDD VSS VMID IREF IN OUT ATEST and the six switch enables |
| ragexc | cells/ragexc.spice | VDD VSS VMID IREF IN OUT TEST_I TEST_O CLK RST_N ATEST PHASE |

Each half brings out its mirror gate twice (FN and GN) and its replica loop's gate as the second stage's output and the followers' gate (LO and LG). The top joins each pair into one net (g_n and g_p for the gates), and the loop bench breaks them there to measure each loop by Tian's method.

## Results

Every figure below is from the whole runs of `signoff run signoff/core.toml` (the first row) and `signoff run signoff/ragexc.toml` (the rest) in `.ci/run` on a clean clone of commit dffac58, with half_n and half_p extracted from the drawn core (capacitance only, each device's parallel fingers merged into one instance) and the other blocks as schematics; the Netlist column says so for each row. The model's rows are the Verilog-A model fitted on those transistors at each corner, the logic's rows are the RTL in Icarus around the model, and the flow's rows are the routed logic block. Each figure is the worst over the corners that the row names, and the run column names the bench that made it. The table is written by `make results` from the values that run leaves; signoff's own values file labels these runs "schematic" even with the cells extracted, so the table names the drawn cells itself. The rows after the stretch rows are the project's own: the cases of the reviews of the plan, the mismatch rows and the model's fitted figures (see doc/design_review.rst). Rows not met are listed with their figures and reasons in signoff/pending. Every row of the transistors is met at every corner, rout included. The run ends in SIGNOFF OPEN, which is not a sign-off: the model's THD reads 4.87 dB below the transistors' at tt against ±3 dB, after three recorded attempts (the note on the model's THD after the replica loops). The datasheet, doc/datasheet.md, gives the electrical characteristics, the curves, the production test and the area.

<!-- results begin -->
<!-- generated by scripts/results_table.py (make results) from the values of the last whole signoff runs; do not edit by hand -->

| Row | Limit | Figure | Corner | Netlist | Run | State |
|---|---|---|---|---|---|---|
| core_bandwidth | >= 1 MHz | 1.66 MHz | ss_hot | half_n, half_p extracted | core (benches/core.sp) | met |
| function_tt | 7.6 to 8.4 mA | 7.999 mA | tt | half_n, half_p extracted; rest schematic | function (benches/function.sp) | met |
| function | 7.6 to 8.4 mA | 7.993 mA | ss_cold | half_n, half_p extracted; rest schematic | function (benches/function.sp) | met |
| thd_8ma | <= -40 dB | -46.51 dB | ss_cold vdd=1.62 | half_n, half_p extracted; rest schematic | thd (benches/thd.sp) | met |
| rout | >= 500 kohm | 1173 kohm | ss_hot | half_n, half_p extracted; rest schematic | rout (benches/rout.sp) | met |
| gain | 9.5 to 10.5 A/A | 9.988 A/A | ss_cold | half_n, half_p extracted; rest schematic | transfer (benches/transfer.sp) | met |
| gain_yield | >= 0.95 | 1  | ss_cold, mean of 40 samples | half_n, half_p extracted; rest schematic | transfer (benches/transfer.sp) | met |
| bandwidth | >= 1 MHz | 1.734 MHz | ss_hot | half_n, half_p extracted; rest schematic | ac (benches/ac.sp) | met |
| pm_loop_a | >= 50 deg | 60.86 deg | ff_hot | half_n, half_p extracted; rest schematic | loop (benches/loop.sp) | met |
| pm_loop_b | >= 50 deg | 62.79 deg | ss_cold | half_n, half_p extracted; rest schematic | loop (benches/loop.sp) | met |
| iq | <= 400 uA | 292.4 uA | tt | half_n, half_p extracted; rest schematic | idle (benches/idle.sp) | met |
| test_gain | -3 to 3 % | -0.7135 % | ff_hot | half_n, half_p extracted; rest schematic | testmode (benches/testmode.sp) | met |
| startup | <= 100 us | 5.154 us | ss_cold | half_n, half_p extracted; rest schematic | startup (benches/startup.sp) | met |
| model_thd | -3 to 3 dB | -4.865 dB | tt vdd=1.62 | model, fitted on half_n, half_p extracted; rest schematic | model (python3 -m ragexc_measure.model_bench) | unmet, pending |
| logic_bench | <= 0 | 0  | tt | RTL in Icarus around the model | logic (scripts/logic_bench.sh) | met |
| logic_reset | <= 0 | 0  | tt | RTL in Icarus around the model | logic (scripts/logic_bench.sh) | met |
| logic_setup_slack | >= 0 ns | 9.638 ns | tt | routed logic block | flow (flow/run.sh "$SIGNOFF_DIR") | met |
| logic_hold_slack | >= 0 ns | 0.1542 ns | tt | routed logic block | flow (flow/run.sh "$SIGNOFF_DIR") | met |
| logic_route | <= 0 | 0  | tt | routed logic block | flow (flow/run.sh "$SIGNOFF_DIR") | met |
| thd_4ma | <= -50 dB | -50.96 dB | ss_cold vdd=1.62 | half_n, half_p extracted; rest schematic | thd (benches/thd.sp) | stretch, met |
| rout_stretch | >= 2000 kohm | 1173 kohm | ss_hot | half_n, half_p extracted; rest schematic | rout (benches/rout.sp) | stretch, unmet, pending |
| c1_in_rail_margin | >= 0.3 V | 0.4544 V | ss_hot | half_n, half_p extracted; rest schematic | testmode (benches/testmode.sp) | met |
| c3_turnaround_p_vds | >= 200 mV | 258.7 mV | ss_cold | half_n, half_p extracted; rest schematic | transfer (benches/transfer.sp) | met |
| c3_turnaround_n_vds | >= 200 mV | 263.8 mV | ss_cold | half_n, half_p extracted; rest schematic | transfer (benches/transfer.sp) | met |
| c4_startup_m14_alive | 30 to 300 uA | 95.12 uA | ss_cold | half_n, half_p extracted; rest schematic | startup (benches/startup.sp) | met |
| c4_startup_m12_alive | 30 to 300 uA | 88.06 uA | ss_cold | half_n, half_p extracted; rest schematic | startup (benches/startup.sp) | met |
| c4_startup_ls_n_alive | 1.5 to 15 uA | 4.254 uA | ff_cold | half_n, half_p extracted; rest schematic | startup (benches/startup.sp) | met |
| c4_startup_ls_p_alive | 1.5 to 15 uA | 4.656 uA | ss_cold | half_n, half_p extracted; rest schematic | startup (benches/startup.sp) | met |
| c6_xin_rest | -20 to 20 mV | 4.648 mV | ff_hot | half_n, half_p extracted; rest schematic | transfer (benches/transfer.sp) | met |
| c6_xin_rest_mismatch | -20 to 20 mV | 4.626 mV | ss_cold sample 2, worst of 40 mismatch samples | half_n, half_p extracted; rest schematic | transfer (benches/transfer.sp) | met |
| thd_8ma_mismatch | <= -40 dB | -49.31 dB | ff_hot vdd=1.62 sample 10, worst of 40 mismatch samples | half_n, half_p extracted; rest schematic | thd (benches/thd.sp) | met |
| rout_mismatch | >= 500 kohm | 1357 kohm | ss_cold sample 21, worst of 40 mismatch samples | half_n, half_p extracted; rest schematic | rout (benches/rout.sp) | met |
| test_gain_dc | -3 to 3 % | -0.7132 % | ff_hot | half_n, half_p extracted; rest schematic | testgain (benches/testgain.sp) | met |
| test_gain_mismatch | -3 to 3 % | -1.595 % | tt sample 11, worst of 40 mismatch samples | half_n, half_p extracted; rest schematic | testgain (benches/testgain.sp) | met |
| reset_in_rail_margin | >= 0.3 V | 0.3837 V | ss_hot | half_n, half_p extracted; rest schematic | reset (benches/reset.sp) | met |
| reset_iout_return | -1 to 1 % | -0.03023 % | tt | half_n, half_p extracted; rest schematic | reset (benches/reset.sp) | met |
| model_gain_p | 9.5 to 10.5 A/A | 10.04 A/A | ff_hot vdd=1.62 | model, fitted on half_n, half_p extracted; rest schematic | model (python3 -m ragexc_measure.model_bench) | met |
| model_gain_n | 9.5 to 10.5 A/A | 10.16 A/A | ff_hot vdd=1.62 | model, fitted on half_n, half_p extracted; rest schematic | model (python3 -m ragexc_measure.model_bench) | met |
| model_residual | <= 5 uA | 2.072 uA | ss_cold vdd=1.62 | model, fitted on half_n, half_p extracted; rest schematic | model (python3 -m ragexc_measure.model_bench) | met |
| peaking | <= 3 dB | 0.8811 dB | ff_cold | half_n, half_p extracted; rest schematic | peaking (benches/peaking.sp) | met |

<!-- results end -->

## Drawn core

The output branch, half_n and half_p, is drawn by one Magic Tcl script (layout/ragexc_core.tcl) from the kit's device generators: each 1:10 mirror as one row of fingers with the input unit in the middle and dummies at both ends, each follower interdigitated with its replica in the same orientation with dummies at the ends, the replica fold's copies beside the fold's devices, the Cc, Miller, gate-to-OUT and zero caps as cap_mim_m3_1 over the devices, and the N half's follower and replica each in isolated p-wells of their own. `make layout` builds the GDS (never committed), checks the strap resistance of the 8 mA paths, and writes the netlist that the benches of signoff/ragexc.toml simulate: Magic's capacitance-only extraction, with the parallel fingers of each device merged into one instance (layout/extract.tcl, scripts/merge_fingers.py); doc/layout.md has the floorplan, the strap budget and the figures. `signoff run signoff/core.toml` (kind analog) checks DRC, LVS and extraction of both cells and runs the core bench on the extracted netlists; it ended in SIGNOFF PASS in the CI run below.

Sizes from Magic's log of `make layout`, areas from `signoff run signoff/core.toml` and the bandwidth from its core bench, all in the CI run of the Results section.

| cell | size (um) | area (um2) | core bench, least bandwidth |
|---|---|---|---|
| half_n | 223.6 x 119.2 | 26640 | 1.66 MHz at ss_hot, lower of the two halves (extracted) |
| half_p | 150.0 x 106.9 | 16036 | |

![half_n](doc/layout_half_n.png)
![half_p](doc/layout_half_p.png)

## Planted faults

Each is a patch that signoff applies to a copy of the project, whose first lines say that it is a deliberate test bug; the run must then fail the named item.

| Fault | Patch | Configuration | Caught by |
|---|---|---|---|
| the translinear follower M2's body on VSS instead of XIN | tests/faults/follower_body_on_vss.patch | signoff/ragexc.toml | row c6_xin_rest |
| two fingers of each mirror input (M13, M11) drawn with their drains on OUT, from an off-by-one in the column loop | tests/faults/mirror_input_finger_on_out.patch | signoff/core.toml (after `make layout`) | LVS |
| one of the ten fingers of the nfet turnaround's output device MNL dropped (W = 72 instead of 80) | tests/faults/turnaround_n_finger_dropped.patch | signoff/ragexc.toml | row model_gain_p (the model bench's fitted gain of the P half) |
| the replica LS_N's drains on the follower's fold node dn instead of its own fold's dn_replica, in the netlist and the drawing | tests/faults/replica_drain_on_follower_drain.patch | signoff/ragexc.toml (after `make layout`) | row gain |
| the input path stepping from pad-and-parked straight to the test current, so EN_IN and EN_TEST overlap | tests/faults/input_skips_parked_step.patch | signoff/ragexc.toml | row logic_bench |

## Getting started

The project needs the sign-off command `signoff` on PATH, ngspice, Yosys, OpenROAD with the stock flow (ORFS) under $FLOW_HOME, Magic, Netgen, KLayout, Icarus Verilog, OpenVAF, the SKY130 kit under $PDK_ROOT, and Python 3 with numpy, scipy and pytest (`.ci/run` installs the Python packages and checks for the rest). `make datasheet` and `make thd-amplitude` also need matplotlib (which brings Pillow). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the pending list, signoff/pending, which CI prints.

```
make function       # main job: the whole IP with its logic, function bench at tt
make test           # pytest cases of the measurement package
make logic          # the control logic through the OpenROAD flow; the routed block for the benches (doc/logic.md)
make layout         # drawn core: GDS of half_n and half_p and their strap budget (doc/layout.md)
make model          # the Verilog-A model compiled by OpenVAF
make thd-amplitude  # outside CI: THD against amplitude on the model, fitted at each corner (doc/thd_amplitude.md)
make datasheet      # the datasheet's tables and curves from the last whole sign-off run (doc/datasheet.md)
make crossings      # outside CI: the benches at the crossings of process, supply, temperature and passives (doc/crossings.md)
```

`make signoff` runs every bench at every corner against the specification's rows, and `make results` then rewrites the table above. `.ci/run` installs what it uses, builds the logic netlist and the drawn core, runs the tests and the whole sign-off of both configurations, and prints the pending list. Its last run on a clean clone (commit dffac58, empty HOME), held to two cores of this machine with taskset, took 5189 s and 164.4 CPU-minutes by its own CPU line. That is within CI's 120 minutes but past the 100 CPU-minutes that CI aims at: the whole-IP benches (testmode, reset, function, startup, idle) take about half of it, in the routed logic's transistors through clocked transients (signoff/pending, ci_time). The run before it, on 279ada7, had not ended after 8400 s on 8 cores, while the benches still simulated each drawn finger as its own transistor (the note on CI time and the drawn fingers).

## Benches

| Bench | What it does | Figures |
|---|---|---|
| function | whole IP with the logic as cells, 10 kHz 0.8 mA peak into 50 Ω | iout_amplitude_ma |
| thd | core, 10 kHz at 8 and 4 mA peak, spectrum by ragexc_measure | thd_8ma_db, thd_4ma_db, how long each follower gate stays within 50 mV of its rail after the 8 mA peaks |
| peaking | core, input stepped from -0.8 to +0.8 mA in 0.1 mA steps with an ac sweep at each | peaking_db, the largest rise of the closed-loop gain over its 1 kHz value, with its frequency and output current |
| rout | core at quiescent, OUT forced over mid-supply ±0.3 V in 5 mV steps | rout_min_kohm, both ends, profile; at the least point and both ends each gate's distance from its rail and each replica's VDS against its follower's |
| transfer | core, DC sweep of ±0.8 mA input, straight-line fit over ±0.1 to ±0.8 mA | gain, gain_ok, XN - OUT and XP - OUT at ±8 mA, XIN - VMID at zero input, least VDS of both turnaround output devices |
| ac | core, small-signal gain from the Norton input at quiescent | bw_mhz |
| loop | blocks wired with Tian probes at both mirror gates and both replica loops' gates, -8 to +8 mA in 1 mA steps and four forced quiescent points; a replica loop whose gate is within 50 mV of its rail is printed, not judged | pm_a_deg, pm_b_deg, and the output current or forced OUT offset of each one's worst point, rail_points_rn and rail_points_rp |
| idle | whole IP, transient, supply current averaged (IREF included) | iq_ua |
| startup | whole IP, supply ramped over 10 us, M14 and M12 (read through copies of their output units driven from the mirror gates and OUT) timed into a 1 % band of a separate operating point; LS_N and LS_P read through copies the same way | settle_us, M14's, M12's, LS_N's and LS_P's quiescent currents |
| testmode | whole IP with the logic clocked at 10 MHz, normal mode then TEST_O and TEST_I together, ATEST read in the first R phase and the S phase before it, pad source kept on, 8.8 us | test_gain_error_pct, V(OUT) and XP - OUT in test mode, IN's least distance to a rail |
| reset | whole IP with the logic, RST_N from test mode with the pad source still on, the tester's 50 Ω load taken off and put back | IN's least distance to a rail, the output current's return after reset |
| testgain | the testmode bench's measurement with the enables held by the bench in each state, no logic or clock, so 40 mismatch seeds take seconds | test_gain_error_pct |
| model | at each corner: the core's DC transfer, output conductance, AC response, 4 mA sines at 20 and 10 kHz and an 8 mA sine at 20 kHz on the transistors, the fit of model/ragexc.va from them, then THD at 8 mA, 10 kHz, 1.62 V on both (doc/thd_amplitude.md) | thd_error_db, the fitted gains, gates' rates and tracking, the model's residual within ±1 mA of output |
| logic | rtl/ragexc_ctrl.sv in Icarus through ngspice's d_cosim around the Verilog-A model, with the test path as switch and resistor models, every sequence of the test procedure checked; and a reset test in Icarus from every input state (no corners) | failures, x_outputs |
| flow | flow/run.sh: the stock OpenROAD flow on ragexc_ctrl, timed one corner at a time at the kit's slow and fast views with a 5 % derate, and the routed block's checks (no corners) | setup_slack_ns, hold_slack_ns, route_violations |
| core (signoff/core.toml) | the drawn output branch alone, extracted, from each mirror input to the 50 Ω load at mid-supply, quiescent | bw_mhz, the lower of the two halves |

Every bench feeds the input through a Norton source of 1 MΩ and 2 pF, returns the load to a VMID source at VDD/2, drives every digital pin through 1 kΩ with 1 ns edges, and runs ngspice on one thread. The post scripts of thd, rout, transfer and loop are the package ragexc_measure, which has its own tests in tests/. The function, testmode, reset, idle and startup benches include the control logic as the routed block of sky130_fd_sc_hd cells (`make logic` takes rtl/ragexc_ctrl.sv through the stock OpenROAD flow and writes build/logic/ragexc_ctrl.spice from OpenROAD's write_cdl, see doc/logic.md), and the function, testmode and reset benches integrate with gear and trtol=1, since ngspice's default step control resolved flip-flops wrongly at a clock edge (doc/notes). benches/blocks/ holds two unit benches run by hand while designing (the control logic alone, the test path alone); they are not part of the sign-off.
