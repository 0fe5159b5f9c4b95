# half_p layout: the replica loop's margin lost to wiring

## What failed
The first drawing of half_p that passed DRC, LVS and extraction cost the replica loop 15 deg. The loop bench with half_p extracted and the other blocks as schematics read 49.35 deg at +7 mA, ss_cold, against 64.20 deg on the schematic, which misses the 50 deg of pm_loop_b. At ff_hot it read 62.84 deg against 72.03 deg. The P mirror loop lost only 2 to 3 deg (67.29 against 70.46 deg at ss_cold).

## Cause
We ran the bench's +7 mA point at ss_cold in a scratch copy with the extracted capacitors of one net or a group of nets removed from half_p (margins read at the first frequency point below 0 dB, so about 3 deg under the bench's). With every wiring capacitor removed the margin rose from 46.0 to 60.4 deg. Removing fp_replica's 31.4 fF alone gave 54.6 deg, and dp_replica's 470 fF gave 50.7 deg. fp_replica is held by 200 kohm of res_high_po, so at ss_cold each fF there costs about a quarter of a degree. The drawing had put RFOLD at the far end of the pfet tier, 60 um from MRF, so fp_replica ran along most of channel 3. Of dp_replica's capacitance, 316 fF was to OUT, between the full-length met1 of LS_P's neighbouring drain and source columns. The second stage's nodes added about 1 deg each: each diode finger of MSL rose into channel 3 on its own, 20 um of met2 per finger.

## Fix
- MRF ends the row of 40/2 devices next to RFOLD, and MB1R, MB1, MRB1 and the stage's pair stand under them in the nfet tier. fp_replica takes channel 3's lowest track, and the cascodes' drains are joined at their top and rise once.
- The pair's source columns carry met1 only over their lowest 8 % and the drains only over their highest 8 % (generator parameters viasrc and viadrn). The dummies' end columns run in met2 up to the top strip, because the middle dummy columns would otherwise reach OUT only through the well, which the match refuses.
- The second stage's loads sit at the top of the pfet tier with their sources on the upper strip, and each diode group's drains meet on its gate bar and rise once.
- The 40/2 cascodes' columns carry met1 only at the end that is wired (the drains at the top, the middle nodes at the bottom).

fp_replica went from 31.4 to 21.1 fF, dp_replica from 470 to 284 fF, sa and sb from about 55 to 41 and 36 fF. The replica loop then read 53.41 deg at ss_cold, 59.70 at tt, 63.37 at ss_hot, 57.07 at ff_cold and 65.36 deg at ff_hot (loop bench, half_p extracted). Much of what is left on fp_replica is to Cc's bottom plate, which covers the whole right part of the cell: before the last step a drawing without Cc gave 16.8 fF against 24.7 fF with it.
