# half_n, half_p: the assist loops and loop A had too little phase margin at ss_cold

## What failed
The loop bench at ss_cold (schematic) read -4 deg for loop A and -14 deg for loop B at the assists' worst points in the first cut, which had no cap on the assist outputs AN. With a plain 22 x 22 um cap on each assist output it read 18.4 deg (N assist at +8 mA) and 8.9 deg (P assist with OUT forced to mid - 0.3 V). In the same run the main loop A kept only 42 to 44 deg at -5 to -3 mA with Cc_N at 55 x 55 um.

## Cause
An assist and its auxiliary device form a loop that closes through XN (or XP), so through the main loop and its dominant pole on FN (or FP). A plain cap on AN adds a second integrator to that loop: a 44 x 44 um cap halved the assist's crossover to about 7 MHz but left 5 to 27 deg (loop bench, ss_cold, schematic). Loop A's own margin was a matter of too little Cc_N for the poles at XN and DN.

## Fix
Each assist output has a 44 x 44 um cap in series with 20 kohm (a zero near 2 MHz), so the assist is proportional around its crossover, and Cc_N and Cc_P are 78 x 78 um. The loop bench at ss_cold then read 64.4 deg (loop A) and 51 deg (loop B) with the P follower still at 240/2 (schematic); loop B's margin at the other corners is the subject of the note on the P follower's size. In the CI run of the README (loop bench, schematic) the assists no longer set either row's worst point; their least margin over all corners is 66.8 deg.
