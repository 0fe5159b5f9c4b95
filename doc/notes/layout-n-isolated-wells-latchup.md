# half_n layout: latch-up taps and deep n-well spacing in the follower rows

## What failed
The first full drawing of half_n for the replica loops gave 169 errors in Magic's full DRC (the layout script's own check). Besides the tap strip gaps of another note, they were 158 of LU.2.1 (n-diffusion in a deep n-well more than 15 um from a p-tap in that deep n-well, first at x = 31.1 um, y = 35.6 um) and 2 of dnwell.3 (deep n-well spacing below 6.3 um, between y = 33.7 and 34.2 um).

## Causes
- LU.2.1: each block of MA2 or LS_N had p-tap columns only at its two ends, as the old single device did. The blocks are now 37 to 72 um wide (45 and 90 fingers of 0.79 um pitch), so the middle fingers sat 18 to 36 um from a tap.
- dnwell.3: the two follower rows have a deep n-well each, and channel 2 between them left their edges 5.8 um apart.

## Fixes
- Every block has a p-tap strip along its source side inside its own p-well, joined to the end columns, so no finger is more than about 11 um from a tap. The p-well grows 0.7 um downwards for it.
- Channel 2 keeps 1.05 um instead of 0.75 um from each row's ring, which puts the two deep n-wells 6.38 um apart.

After these changes Magic's full DRC reports no error in half_n, and `signoff run signoff/core.toml --only drc,lvs,pex` passes DRC, LVS and extraction for it.
