Design review
=============

The first review of the plan (the design review document) worked concrete cases R1 to
R10 through it by hand, and a second reading of the plan against the specification
added cases C1 to C6. Every case below held for the plan as written. The table gives
the failing case, how bad it is, what was changed, and the run that now covers it.
The failing-case figures of R1 to R10 are the review's own hand figures; every other
figure here names its bench, corner and netlist. "Extracted" means half_n and half_p
extracted from the drawn core, with the other blocks as schematics.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - At ss_cold with OUT forced to mid + 0.3 V the level shifter's feed has about
       80 mV left, so a cascoded feed cannot fit, and an uncascoded one adds microsiemens
       straight onto OUT.
     - Blocks rout
     - Each shifter is a replica of its sense device, fed by one long-channel device
       (L = 4 um) biased from its own long diode. The P half's sink is the copy of the
       N half's feed, so the two feed currents cancel at OUT.
     - rout at every corner, profile of the whole window in the bench log
   * - R2
     - Shifters at 2 uA against sense devices at 5 uA put XN and XP 24 to 41 mV off
       OUT, several percent of gain in triode.
     - Blocks gain, THD, test gain
     - Shifter and sense device are the same device at the same current (one unit),
       so their densities match by construction. The currents match too: the
       follower's sources are long copies of the shifter's feed. What is left is the
       DIBL of the follower, whose VDS moves with OUT while the replica's does not;
       it sets how long the P follower must be (see the design note on its size).
     - transfer prints XN - OUT and XP - OUT at -8 and +8 mA; testmode prints XP - OUT
   * - R3
     - Stability checked only at -8, 0 and +8 mA misses the saturation edge of the
       mirror input device, where the loop transconductance peaks.
     - Hides behind the phase-margin rows
     - The loop bench steps the output from -8 to +8 mA in 1 mA steps and reports the
       worst point of each loop and its output current. Cc_N and Cc_P were sized at
       those points. In the whole run of the README (loop bench, extracted) loop A's
       worst is 66.18 deg at -2 mA (ff_cold) and loop B's 58.81 deg (ff_hot).
     - loop, ac
   * - R4
     - One shared cascode bias clips the pfet turnaround near 1 to 1.5 mA at ss_cold
       and leaves a diode-to-leg VSD gap that droops the gain.
     - Blocks function, THD, gain
     - Low-voltage cascode mirrors, cascoded on the diode side too, with a cascode gate
       that follows the mirror gate (see C3).
     - transfer and function at every corner
   * - R5
     - M14 at W/L = 200 sinks about 5 mA at ss_hot and 1.62 V.
     - Blocks function, THD, gain
     - M14 is W/L = 400 (ten units of 20/0.5), M13 one unit.
     - function and thd at ss_hot
   * - R6
     - M12 sized against a gate floor that loop B cannot reach delivers about 6 mA.
     - Blocks function, THD, gain
     - FP is budgeted no lower than 0.3 V (DP sits 0.18 V above VSS) and M12 is
       W/L = 600 at L = 1 um (ten units of 60/1).
     - function and thd at ss_cold and ss_hot, ac
   * - R7
     - The mismatch budget used too small a constant for pfet_01v8_lvt.
     - Blocks gain yield
     - At least 60 um2 for every pfet_01v8_lvt device that sets the gain (turnaround
       pair, MB2 and LS_P at 480 um2, test legs) and 15 um2 for every nfet_01v8_lvt
       one.
     - transfer, 40 fixed seeds at ss_cold and ss_hot; own rows thd_8ma_mismatch,
       rout_mismatch and test_gain_mismatch (40 fixed seeds each)
   * - R8
     - Capacitance-only extraction cannot see strap resistance in the 8 mA path.
     - Margin on THD, gain, test gain
     - The layout script records every strap and via array of the OUT and rail paths
       as it draws them, and scripts/strap_budget.py adds them up from the kit's sheet
       and contact resistances; `make layout` fails above 0.3 ohm. Worst path: half_n's
       OUT, 0.113 ohm typical and 0.253 ohm at the high-resistance corner (strap
       budget of `make layout`). The
       shifters' Kelvin taps land on the OUT drain column next to the mirror input and
       carry no load current. Extraction with wire resistance was tried once: the thd bench at
       ff_hot, 1.62 V read -40.82 dB against -41.23 dB with capacitance only (first
       drawn core, extracted both ways in a scratch copy), at 432 s per run against 26 s, so sign-off extracts capacitance
       only and the budget stands for the straps.
     - make layout (strap budget, in CI); doc/layout.md
   * - R9
     - At ss_cold loop B's follower needs its gate near 0 V at OUT = mid - 0.3 V, and
       loop A has about 20 mV to spare at mid + 0.3 V.
     - Blocks rout at ss_cold
     - Far-side assists FA_N and FA_P with the auxiliary devices AX_N and AX_P beside
       the followers. The first cut still misses rout at the slow corners, because the
       shifter's own current source starves there and its current then moves with OUT.
       The row is listed with its figures.
     - rout (both ends and the profile), loop (assist loops broken too)
   * - R10
     - tg_sense at 50 to 65 ohm puts M12 in triode in test mode.
     - Blocks test gain at the slow corners
     - tg_sense is a wide pfet below 15 ohm at every corner.
     - testmode prints V(OUT) and XP - OUT in test mode

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - Opening tg_in while the pad source still drives current leaves IN on 2 pF and
       1 Mohm, so IN runs past the rails into the switch junctions.
     - Latch-up hazard, wrong test gain
     - A park switch from IN to VMID closes two clocks before tg_in opens and opens two
       clocks after it closes. The logic never lets IN be neither connected nor parked.
     - testmode keeps +0.4 mA on IN through test mode; own row c1_in_rail_margin
       (IN at least 0.3 V inside both rails)
   * - C2
     - Phase margin was never taken where the far-side assists carry a working loop.
     - Possible oscillation with every row met
     - The loop bench adds four quiescent points with OUT forced to mid -0.3, -0.15,
       +0.15 and +0.3 V, breaks each assist's local loop as well as the main loop, and
       each row takes the worst of the main loop and its assist. The first run showed
       the assist loops with too little margin at ss_cold; each assist output now has
       a cap with a series zero. The assists have since gone with the replica loops
       (S1 to S5 below), and the bench now breaks each replica loop in their place.
     - loop, through the locked rows pm_loop_a and pm_loop_b
   * - C3
     - A cascode gate fixed for the peak current starves the pfet turnaround leg at
       quiescent at ss_hot, so its conductance, times ten, reaches OUT.
     - Blocks rout
     - Each turnaround cascode gate is the mirror's own gate node shifted by a current
       through a resistor. It was first a unit current through 60 kohm (0.3 V); the
       shift current is now (VDD - VMID) over a resistor of the same type, so the
       shift follows neither the resistor's corner nor its temperature (0.22 V at
       1.62 V, the note on the turnaround VDS at ff_cold). Cascode and mirror device have the same size
       and current and the cascode has its body on its source, so the mirror devices
       keep about 0.3 V of VSD from 10 uA to 0.8 mA.
     - own rows c3_turnaround_p_vds and c3_turnaround_n_vds (transfer, at least
       200 mV over the whole input range), rout
   * - C4
     - The start-up row passed with a dead output stage, since both output devices off
       also give zero load current.
     - Start-up not shown
     - The bench takes M12's and M14's currents from a separate operating point at full
       supply, requires each to be between 30 and 300 uA, and times both into a 1 %
       band. A current that never gets there fails the row. Since the core is drawn,
       the bench reads both currents through copies of the ten output units driven
       from the mirror gate and OUT, because the extracted cells' device names are the
       extractor's.
     - startup; own rows c4_startup_m14_alive and c4_startup_m12_alive
   * - C5
     - A polynomial model fitted over +-8 mA smooths the crossover bend, so the THD
       sweep on the model reads low at small amplitude.
     - Wrong published curve
     - The model (model/ragexc.va) holds I4 and I2 as two branches of a translinear
       class-AB split, each half with its own gain, crossover loss and compression. The
       model bench fits it at each corner and prints its largest residual within +-1 mA
       of output.
     - model bench: rows model_thd, model_gain_p, model_gain_n and model_residual
       (at most 5 uA)
   * - C6
     - Nothing fixes the voltage of the translinear bias branch, so XIN drifts with the
       mismatch of its two current sources.
     - Blocks function at low supply
     - input_ab has a VMID port and the common source node of M1 and M3 sits on it.
       The two sources' mismatch flows into VMID.
     - own rows c6_xin_rest (every corner) and c6_xin_rest_mismatch (40 fixed seeds at
       the slow corners), XIN within 20 mV of VMID

Failing forms simulated
-----------------------

Each of these runs put the plan's form of a case back into a throw-away copy of the
circuit and ran one bench at one corner with ``signoff sim`` (schematic). The copies
are not kept; planted faults with their own entries come with the fault list.

- C1: the park switch's devices disconnected from IN (testmode, tt). IN rose to
  2.19 V, 0.39 V above VDD, and the test gain read 103 % high; c1_in_rail_margin
  read -0.39 V and test_gain failed.
- C2: the first cut's assist loops had no compensation of their own; the loop bench
  at ss_cold read -4 deg (loop A) and -14 deg (loop B) at the assists' worst points.
  Plain caps on the assist outputs gave 5 to 27 deg. The case held, and the
  series-zero caps were added for it.
- C4: every unit of M14 and M12 with its gate tied to its source (startup, tt). The
  bench reported settle_us = 1e6 (not started), and both alive rows failed at
  1.7e-5 uA and 0.002 uA.
- C6: the common source of M1 and M3 on a node of its own instead of VMID (transfer,
  ss_cold). XIN rested 65 mV above VMID, and 32 of 40 mismatch runs lay outside
  +-20 mV (-34 to 122 mV).
- C3 was not simulated in its failing form (a cascode gate fixed for the peak
  current); only the fixed circuit is covered, by the c3 rows and rout.
- C5 was not simulated in its failing form (one polynomial over +-8 mA); the model's
  residual row covers the built form.

Review of the first cut
-----------------------

The landed first cut was read as netlists, operating points and waveforms, and three
of its figures were recomputed by decks of the review's own. Its failing-case figures
below are from the CI run on commit b2b0eb1 (schematic).

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - F1
     - At ss_cold, with OUT forced across mid +-0.3 V, the P shifter's sink has 2 to
       37 mV of VDS over the lower half of the window and the N shifter's feed falls to
       31 mV at the top. The P assist's handover then takes rout to 23 kohm.
     - Blocks rout at ss_cold
     - Three recorded attempts, none kept (the notes on rout at ss_cold for the P half
       and for the N half): a short low-density P replica (P side 831 kohm, but XP
       208 mV below OUT at ff_hot and thd_8ma -27.3 dB there); the N shifter at low
       density with a cascoded feed diode (N end 454 kohm, but rout 422 kohm at tt and
       108 kohm at ss_hot); and LS_P at a third of MB2's current with the other two
       thirds of its sink straight from OUT (P side's least 44.96 kohm). All are rout
       bench figures at ss_cold on the schematic unless named. Analysis: a diode
       replica that needs more than about 0.41 V at ss_cold keeps the P side short
       whatever its current, and one that needs less leaves saturation at ff_hot. The
       row stays unmet at 22.43 kohm least at mid - 0.16 V, 263 kohm and 30.4 kohm at
       the two ends (rout bench, ss_cold, extracted), and is listed in signoff/pending
       with the attempts. The cure was a change of architecture: a replica whose drain
       sits where the follower's does, with a stage that drives the gate from rail to
       rail. The plan was changed, reviewed afresh (S1 to S5 below) and built.
     - rout (its least point, both ends, and the headroom of both shifters' current
       sources at the least point); own row rout_mismatch (40 fixed seeds at ss_cold)
   * - F2
     - thd_8ma (1.4 dB), pm_loop_b (1.9 deg) and rout at ss_hot (73 kohm) had thin
       margins before the wiring and the mismatch of the drawn core were added.
     - Margin on thd_8ma, pm_loop_b and bandwidth
     - The core is drawn and extracted, the wire estimates came out, and every row of
       the models configuration is judged with half_n and half_p extracted. What the
       drawn core took, and its fixes: loop A fell to 49.4 deg at ff_cold (loop bench,
       extracted; Miller cap XCMN across M13, the note on loop A on the drawn core); thd_8ma over 40 seeds
       had 10 runs above -40 dB (thd bench, ff_hot, 1.62 V, extracted; P follower and replica 240/2, input_ab's turnarounds
       at L = 2, half_n's feed and copies 128/4 against the rout they cost at tt, XCM
       22 x 22 um; the note on thd_8ma over mismatch). Figures in the whole run of the
       README (extracted): thd_8ma -43.42 dB at ff_hot, 1.62 V, -41.65 dB worst of 40
       seeds; pm_loop_b 58.81 deg (ff_hot); rout 672 kohm at ss_hot; bandwidth
       1.74 MHz (ss_hot).
     - the models configuration on the extracted core; own row thd_8ma_mismatch
       (40 fixed seeds at ff_hot and 1.62 V)
   * - F3
     - The note on the shifter's feed guessed its cause; the operating points show the
       P side's sink as well, and the assist's handover.
     - Record
     - The rout bench writes the headroom of both shifters' current sources across the
       window and prints it at the least point. The note now carries the measured
       operating points.
     - rout (feed_n_vsd_at_min and sink_p_vds_at_min)
   * - F4
     - The logic netlist is made by a hand-written Verilog reader, and the simulated
       logic is not the routed one.
     - Upkeep
     - Closed. The logic goes through the stock OpenROAD flow (flow/run.sh), and the
       benches include the routed block from OpenROAD's write_cdl with the kit's cells
       as masters. scripts/ctrl_netlist.py is gone. Magic's extraction of the routed
       GDS (junction areas and wiring) is checked against it by transistor count and
       gave the same figures at tt, but makes every transient 1.3 to 1.5 times longer,
       so it is not what the benches simulate (signoff/pending, logic_cell_junctions).
     - flow bench (rows logic_setup_slack, logic_hold_slack, logic_route); function,
       testmode, reset, idle and startup on the routed block
   * - F5
     - CI time rests on one transient: the testmode bench takes 542 s at its slowest
       corner.
     - CI time
     - The testmode bench now raises TEST_O and TEST_I together and reads the first R
       phase and the S phase before it, 8.8 us of simulation in place of 19 us, and the
       reset bench runs 5.5 us in place of 7 us. At tt the test gain error moved from
       -0.16 % to -0.22 % (the S reading about 1.9 us after the test current is on,
       against 7.5 us before). A CI run with the logic extracted in every bench took
       2620 s, past the 30 minutes, so the benches keep the logic by cells. The last
       clean-clone runs then took 1817 s and 1823 s, still just past the 30 minutes.
     - CI's printed time, in the README

Findings of the logic bench
---------------------------

The self-checking bench of the control logic (logic bench, RTL in Icarus around the
model) found one fault in the sequencer as it had landed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - L1
     - TEST_I released so that its synchroniser falls just before the idle clock
       after an S phase. The sequencer chose the R phase on EN_TEST alone, and the
       input path left the test current at the same edge, so the whole R phase read
       VMID while PHASE said R (logic bench: 2 failures).
     - Wrong test reading
     - The R phase is chosen only while the synchronised TEST_I is also high. A phase
       still runs to its end, so a tester must hold TEST_I until the R phase it reads
       has ended (datasheet, production test).
     - logic bench, row logic_bench; planted fault input_skips_parked_step guards
       the input path's order

Review of the replica loops
---------------------------

After the first cut, the level shift is no longer a plain source follower of a
diode-connected replica. A diode that needs little VSG at ss_cold needs almost none at
ff_hot, and there it leaves saturation while the follower does not, so the two part and
XP settles below OUT. The table gives pfet_01v8_lvt at 5 uA with its body on its source
(devices alone, schematic): the diode's VSG at ss_cold and ff_hot, and at ff_hot the
follower's VSG at 0.8 V of VSD less the diode's, which is most of XP - OUT. The bottom
of the rout window needs the ss_cold figure under about 0.41 V.

.. list-table::
   :header-rows: 1

   * - W/L
     - diode VSG, ss_cold
     - diode VSG, ff_hot
     - follower less diode, ff_hot
   * - 600/0.35
     - 0.390 V
     - 0.005 V
     - -221 mV
   * - 100/0.35
     - 0.461 V
     - 0.026 V
     - -143 mV
   * - 60/0.5
     - 0.586 V
     - 0.105 V
     - -51 mV
   * - 180/1.5
     - 0.644 V
     - 0.161 V
     - -13 mV

Only geometries that need 0.64 V or more at ss_cold keep XP within about 15 mV of OUT
at ff_hot, and those leave the shifter's current source without headroom at ss_cold
(case F1). So each level shift became a replica loop: the replica is the follower's own
device at the follower's current, its drain in a copy of the follower's fold so that it
sees the follower's VDS, and a second stage drives the shared gate from rail to rail.
The far-side assists went with it. One fresh reviewer read the changed plan against the
specification and worked the five cases below through it; each fix is in the plan and
in the cells.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - A low-density follower that needs 0.41 V at ss_cold puts about 1.9 pF of gate
       on XN (and on XP), and the XN pole falls to about 8 MHz, which leaves loop A
       crossing where it has little phase.
     - Blocks bandwidth and both phase-margin rows
     - The XN and XP poles are budgeted with the whole follower gate. Miller caps from
       each mirror gate to its mirror input (XCMN 36 x 36 um, XCM 30 x 30 um) carry the
       main loops past those poles, with Cc cut to keep the bandwidth above 1 MHz.
     - pm_loop_a, pm_loop_b and bandwidth at every corner, extracted core
   * - S2
     - The replica fold's node and the gate are both high impedance, with the stage
       between them non-inverting, so two poles far under the crossover leave the
       replica loop near -180 deg.
     - Blocks the phase-margin rows for the new loop
     - One dominant node, the gate. In half_n the fold node integrates but carries a
       series-RC zero (105 kohm and 55 x 55 um); in half_p it is held by 200 um of
       res_high_po to a reference. The stage's gain times the fold's resistance times
       the unit current is 91 to 111 V in half_p and 114 V or more in half_n over the
       corners and crossings, against 60 V for 1 % of replica current (rout bench
       circuit, schematic; the notes on each half's replica loop).
     - loop bench, which breaks each replica loop at its stage's output (LO against LG)
       and takes it into pm_a_deg and pm_b_deg
   * - S3
     - At ss_cold and 1.62 V, with OUT at mid + 0.3 V, G_N must reach 1.52 V, which was
       the stage's stated ceiling, so the replica's current would enter OUT at its gm.
     - Blocks rout at ss_cold
     - Both stages regulate to within 50 mV of either rail at ss_cold (half_n's reaches
       from 0.15 V to 54 mV under VDD with XN within 0.7 mV of OUT, rout bench circuit
       swept past the window, schematic). The rout bench prints VDD - G_N and G_P at its
       least point and both ends.
     - rout at every corner and crossing, with gate_n_headroom and gate_p_headroom
       printed
   * - S4
     - At ss_cold near +-7 and +-8 mA the idle half's gate would have to sit on its
       rail, where its loop has no gain and no crossover.
     - Minor
     - The loop bench judges each replica loop where its stage is in range, and prints
       the points it leaves out with the gate's voltage (rail_points_rn, rail_points_rp).
       The thd bench prints how long each gate stays within 50 mV of its rail after the
       peak (gate_n_rail_us, gate_p_rail_us).
     - loop and thd benches
   * - S5
     - An assist kept beside the follower leaks into the fold's sum but not into the
       replica fold, which moves XN off OUT at ff_hot.
     - Minor
     - No assists: each follower holds its mirror input on OUT over its own half's side
       of the swing and the whole rout window.
     - transfer (XN - OUT and XP - OUT at -8 and +8 mA), thd_8ma at every corner

The startup bench reads the replica currents of both loops through copies, with own
rows c4_startup_ls_n_alive and c4_startup_ls_p_alive (1.5 to 15 uA), so a dead replica
loop cannot pass. A planted fault, the replica's drains on the follower's fold node dn
(tests/faults/replica_drain_on_follower_drain.patch, in the netlist and the drawing),
reads 4.50 A/A on the transfer bench at tt (schematic) and is caught by row gain.
