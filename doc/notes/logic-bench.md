# Logic bench

The logic bench runs rtl/ragexc_ctrl.sv in Icarus inside ngspice (d_cosim) and lets it drive the analog stage through DAC bridges with 1 ns edges. The stage is the Verilog-A model (model/ragexc.va, compiled by OpenVAF). Around it the test path is made of switch and resistor models, so the bench needs no kit: tg_in and the park switch at 140 ohm, tg_sense at 14 ohm, the ATEST taps at 2 kohm, R_sense as ten 500 ohm units and R_ref as one. The two test legs are current sources of 0.4 mA that follow EN_TEST, one into XIN and its copy into R_ref. The pad is a Norton source of +0.4 mA with 1 Mohm and 2 pF, and the tester has 10 Mohm and 10 pF on ATEST and a 50 ohm load on OUT that it takes off 0.6 us after raising TEST_O and puts back when it lowers TEST_O or resets.

`scripts/logic_bench.sh` compiles the RTL and the model, runs the deck and then `python3 -m ragexc_measure logic` on its record, and finally runs the reset test in Icarus. It prints `failures` (failed checks of the record) and `x_outputs` (unknown output bits while RST_N is held), and both must be 0.

## Sequence

The clock runs at 10 MHz for 88 us. After the first reset, 1 us of normal mode gives the normal-mode gain. Then five episodes raise TEST_O and TEST_I in either order and release each pin during an S phase, an R phase and an idle clock. The fourth episode ends with a reset from full test mode, and the fifth releases TEST_I just before the clock that chooses an R phase (see the note on the R phase and the test current).

## Checks

Each check counts once however often it is broken (the gain once for each reading), and each failure prints a line that starts with `# FAIL` and gives the first time it was seen. Clocked checks read the outputs 2 ns before every rising clock edge. Analog checks read every time point of the record. Because the asynchronous reset moves every output at once (see the note on the reset from test mode), the switching rules are not applied for 20 ns after RST_N falls.

| Group | Checks |
|---|---|
| Reset | every output at its normal-mode level while RST_N is low |
| Input switches | EN_IN and EN_TEST never together, EN_IN or PARK_IN always on, only the four codes of the chain and one output a step, the first two also on the analog levels (10% and 90% of the supply), pad and test current never both into XIN, and IN inside the rails |
| ATEST phases | SEL_S and SEL_R never together (clocked and analog), every whole phase exactly 32 clocks, an idle clock between phases, taps only with tg_sense fully on, an R phase only with the test current on, S and R in turn while the test current is on |
| PHASE | high in every R phase and its idle clock and nowhere else, low in S phases, and ATEST within 1 mV (median over the phase's clocks) of the node that PHASE names, as seen through the tap's 20 ns |
| Pins | each pin released in an S phase, an R phase and an idle clock, both orders of raising, tg_sense and an S phase within 6 clocks of TEST_O, no phase started after TEST_O falls, the input path at the test current or the pad within 10 clocks of TEST_I |
| Gain | 10 V(S)/V(R) from ATEST, both relative to VMID, in every pair of S and R phases with the test current on, against the normal-mode gain i(OUT)/0.4 mA of the same run, within 3% |

The reset test instantiates the block once for each of the 27 states of TEST_I, TEST_O and CLK (0, 1 or X). It asserts RST_N after power-up with every pin unknown, once more after a clock edge, and then after each of 161 stopping points of a test sequence that covers both input walks, S, R and idle clocks, and a release of TEST_O in a phase. That makes 4401 cases.

## Results

| Figure | Value |
|---|---|
| failures | 0 of 44 checks |
| normal_gain | 9.9814 A/A |
| test_gain | 9.9919 A/A (4 readings) |
| test_gain_error_pct | +0.11 % |
| x_outputs | 0 of 4401 cases |

These are from `signoff sim signoff/ragexc.toml logic --samples 0` (logic bench, no corners) with the fitted model, whose default parameters are the model bench's fit at tt. The bench takes 5 to 8 s on one core. The bench was first built around a linear placeholder of the model (10 A/A, 2 kohm input, 1 Mohm output, one pole at 1.7 MHz), on which it also reported no failure (test gain error +0.24 %). The normal-mode gain is about 0.2 % low because the pad's 1 Mohm takes part of the input current.
