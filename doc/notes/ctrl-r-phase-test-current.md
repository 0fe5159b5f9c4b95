# ctrl: R phase chosen as the test current turned off

## What failed

The logic bench releases TEST_I at 81.42 us, so that its synchroniser falls just before the idle clock after an S phase. The sequencer chose the next phase on EN_TEST alone, and at that same clock edge the input path stepped away from the test current. The R phase therefore started with EN_TEST falling and ran all 32 clocks with no current in R_ref, so ATEST showed VMID while PHASE said R. The bench counted it under "R phase starts with the test current" and "S and R in turn".

## Fix

The R phase is now chosen only when EN_TEST is on and the synchronised TEST_I is still high. The input path then stays at the test current through that edge, and otherwise an S phase follows. With the fix the bench reports no failure. Nothing changes while TEST_I is held high, which is how the testmode and reset benches drive it.

## Still so

A phase runs to its end once started. When TEST_I falls during an R phase, EN_TEST goes low two to three clocks later and the rest of that R phase reads R_ref with no current (the release at 45.02 us in the bench, where ATEST follows R down to VMID). The bench accepts this because the tester released the pin and PHASE still names R. A tester has to keep TEST_I high until the R phase it reads has ended.

Every figure and event in this note is from the logic bench (benches/logic/logic.sp, no corners, RTL in Icarus around a linear placeholder of the model, before the fitted model replaced it).
