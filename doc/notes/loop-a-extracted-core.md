# Loop A on the drawn core: 49.4 deg at -5 mA, ff_cold

## What failed
Once half_n and half_p were drawn and extracted, the loop bench (`signoff sim signoff/ragexc.toml loop --corner ff_cold`, half_n and half_p extracted) read pm_a 49.43 deg at -5 mA against the row's 50 deg; at the other corners it kept 52.10 (ss_cold) to 61.23 deg (ss_hot). Loop B kept 62.33 deg or more.

## Cause
On the schematic loop A met the row at every corner; the only change to the circuit was the extracted wiring capacitance, most of it on the long XN run (M13's gate row to the level shifter) and FN's run to Cc. XN carries loop A's second pole, so added capacitance there moves it down towards the crossover, and ff_cold has the highest crossover. That the loss is the XN pole was not measured node by node; the fix below, which splits the XN and FN poles, restoring the margin is what supports it. The P half had met the same loss earlier on the schematic, and was fixed then with a Miller cap across M11 (see the note "half_p: loop B's phase margin and the Miller cap across M11").

## Fix
A Miller cap XCMN from XN to FN, cap_mim_m3_1 18 x 18 um (0.65 pF), as XCM in the P half, with its bottom plate on FN so that the plate's parasitic lands on the dominant node. It is drawn over the assist cap, routed like XCM.

## Result
Extracted core: loop A 74.53 deg at ff_cold, 75.97 at tt, 76.03 at ss_cold (loop bench); ac bench bandwidth 1.71 MHz at ss_hot, least over the corners (row: 1 MHz or more); thd bench at ff_hot, 1.62 V: thd_8ma -41.23 dB (met), thd_4ma -44.82 dB (stretch, still missed). Magic's DRC reports no error, and DRC, LVS and PEX pass for both cells, areas unchanged.
