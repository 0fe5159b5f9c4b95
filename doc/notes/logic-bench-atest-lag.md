# Logic bench: ATEST check failed on a moving S node

## What failed

Once the fitted model replaced the linear placeholder, the logic bench reported one failure: "ATEST shows the node PHASE names: S phase at 63.048 us off S by 1.4 mV" (logic bench, no corners). In that phase TEST_I is released and raised again, so the S node moves by tens of millivolts while the model's halves recover, and ATEST lags it through the tap (2 kohm into the tester's 10 pF). The check took the median of |ATEST - S| over ngspice's own time points, which crowd where the nodes move, so the lag dominated it.

## Fix

The check now compares ATEST with the named node as seen through the tap's 20 ns time constant, at the clocked samples, against the same 1 mV. The bench then reports 0 failures of 44 checks, and the planted fault input_skips_parked_step still gives 2 failures. tests/test_logic.py has a known-answer case for the tap's low-pass.
