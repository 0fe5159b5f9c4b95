# Layout script: a size test with larger loop devices

## What was run
The loop devices' sizes are expected to change, so the layout script was run once from a scratch copy with larger ones, and the cells' schematics were changed to match in a scratch folder: MA2 and LSN 120/0.35 (24 fingers), MLF, MLD, MDN1 and MDN2 96/4 (6 fingers), MAX 60/0.5 (12 fingers), MB2 and LSP 300/0.35 (30 fingers), MFB1a, MFB1b and MFB2 40/0.5 (8 fingers). The mirrors kept their sizes.

## What failed, and why
- Magic's DRC: 144 (half_n) and 180 (half_p) errors of met1.6, least metal 1 area. At L = 0.35 um a gate contact's own met1 is 0.31 x 0.23 um, 0.071 um2 against 0.083 um2, and the row of contacts that no bar covered was left bare.
- half_n: the match failed with RGA and RAZ open at one end and the assist cap's top plate on a net of its own. Band C had grown to x = 157 um, past the rails, which ended at the caps' width (132.2 um), and the cap's top-plate tab was drawn over RAZ, which was no longer under the cap.
- half_p: 15 errors of met2.2. The narrower follower and shifter moved the bias stacks right, so band B's left rail drop (x = 28.8 um) ran down through the mirror array.

## Fixes
- Devices with L below 0.4 um get both rows of gate contacts joined by a bar.
- The cell is as wide as band C needs, the rails follow, and the assist cap's top-plate tab stays over the cap and reaches RAZ in met3.
- Band B's rail taps reach past the mirror array's ends, so their drops always miss it.

After the fixes both scratch cells passed Magic's DRC, the match (`signoff extract`) and the signoff DRC deck, and the cells at the present sizes are unchanged (half_n 12534 um2, half_p 13196 um2, DRC, LVS and extraction pass).
