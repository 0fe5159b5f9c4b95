# half_p: loop B's phase margin and the Miller cap across M11

Loop B closes from the mirror gate (FP and GP) through M11 into XP, through the follower MB2 into DP, and through the fold MB1 back onto FP, where XCCP sets the dominant pole. The crossover follows M11's transconductance, so it is highest where M11 carries a few hundred microamps, at +2 to +4 mA of output.

## What failed

With the wire estimates at the end of the cell, the loop bench (schematic) read 50.13 deg for loop B at +3 mA at ff_hot and 50.33 deg at +4 mA at ff_cold, against a limit of 50. The drawn cell will add capacitance on XP, GP, FP and DP, so we wanted at least 54 deg at every corner on the schematic.

## Cause

The loop bench's record at the worst point (loop_b_11, +3 mA, ff_hot, schematic) crosses 0 dB at 7.85 MHz with a phase of -130 deg. The dominant pole is near 3 kHz, so 40 deg of the phase at crossover comes from the other poles. That excess phase is 6.3 deg at 1 MHz, 12.4 deg at 2 MHz and 23 deg at 4 MHz, which is one pole near 9.5 MHz, so the crossover sat at 0.83 of the first non-dominant pole.

An operating point at the same point (loop bench copied to a scratch deck, ff_hot, schematic) gives the parts. M11 runs at 302 uA with gm = 1.28 mS, MB2 and LS_P at 5 uA with gm = 77 and 82 uS, and each of the two 180/1.5 devices has about 0.68 pF of gate capacitance (cgg). The node transfers from the same deck, each at 7.9 MHz, show where the 40 deg go:

| Part | Gain at 7.9 MHz | Phase lag at 7.9 MHz |
|---|---|---|
| GP to XP (M11 into the XP node) | 22.6 dB | 7 deg |
| XP to VSG of MB2 (G_P dragged along with XP) | -1.5 dB | 18 deg |
| VSG of MB2 to DP | -0.4 dB | 13 deg |

The largest part is at G_P rather than XP. MB2's gate capacitance (0.67 pF to XP, because its body is on its source) is as large as everything else on G_P (LS_P's own 0.70 pF to OUT, the sink's drain and the wire), and G_P is held only by LS_P's 82 uS. Above a few megahertz G_P follows XP by about half, and the follower's VSG, which is the loop's signal, loses gain and phase.

## Fix

A Miller cap XCM from XP to FP (cap_mim_m3_1, bottom plate on FP) splits the poles. At high output current the gain from GP to XP is about 13, so XCM adds about 14 times its value to FP there and lowers the crossover, and above the dominant pole it gives XP a path to FP that moves the XP and G_P poles out. At quiescent that gain is small, so the bandwidth at quiescent hardly moves.

Loop bench at ff_hot, schematic, worst point of loop B:

| XCM | Worst margin | At | Crossover there |
|---|---|---|---|
| none | 50.13 deg | +3 mA | 7.85 MHz |
| 12 x 12 um | 57.18 deg | +3 mA | 7.11 MHz |
| 16 x 16 um | 61.90 deg | +2 mA | 6.22 MHz |
| 18 x 18 um | 64.38 deg | +2 mA | 6.08 MHz |
| 20 x 20 um | 67.10 deg | +2 mA | 5.96 MHz |

A cap of 16 x 16 um from FP to DP instead gave only 54.76 deg, and 2 pF from G_P to OUT (to stiffen G_P) gave 53.34 deg (loop bench, ff_hot, schematic). Each step up in XCM costs THD a little: thd_8ma at ff_hot and 1.62 V read -41.356 dB with no cap, -41.342 dB with 12 x 12, -41.332 dB with 16 x 16 and -41.318 dB with 20 x 20 um (thd bench, schematic). We use 18 x 18 um (0.65 pF).

With 100 fF more on each of XP, DP and G_P and 200 fF more on each of FP and GP, a rough stand-in for the drawn cell, the 20 x 20 um cap still gave 63.0 deg at ff_hot (loop bench, schematic).

## Results

Schematic, wire estimates in place, XCM at 18 x 18 um. THD at 1.62 V at every corner, iq at tt only.

| Row (bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| pm_loop_b (loop), deg | 69.10 | 72.53 | 70.17 | 67.85 | 64.38 |
| worst point of loop B | +2 mA | +1 mA | +1 mA | +2 mA | +2 mA |
| thd_8ma (thd), dB | -48.33 | -46.61 | -45.85 | -47.84 | -41.33 |
| bandwidth (ac), MHz | 2.28 | 1.92 | 1.77 | 3.01 | 2.72 |
| gain (transfer) | 9.989 | 9.961 | 9.943 | 10.011 | 10.070 |
| rout (rout), kohm | 890.8 | 22.98 | 573.0 | 945.5 | 642.1 |
| iq (idle), uA | 276.6 | | | | |

The caps do not change any DC figure, so gain, rout and iq read as before. Rout at ss_cold is the open row of the note on rout at ss_cold on the P side.

## Later
With the replica loop's follower (2400/0.35, its well on OUT), XCM at 22 x 22 um left loop B 58.4 deg at +2 mA, ff_hot. XCM is now 30 x 30 um (1.8 pF) and MB1 8/1 (at 2/1 it costs 2.0 deg at +1 mA, ff_hot), and loop B keeps 66.8 deg at ff_hot, its least over the five corners, with the ac bench at 1.74 MHz at ss_hot (loop and ac benches, schematic).
