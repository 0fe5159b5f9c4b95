# half_p: rout at ss_cold and the level shifter's sink

Loop B holds XP on OUT through the follower MB2, whose gate G_P comes from the diode-connected replica LS_P (source on OUT) and its long sink XMLS to VSS. G_P sits one VSG of LS_P below OUT, so at the bottom of the rout window (OUT = 0.51 V at 1.62 V) the replica and its sink share 0.51 V. This note covers the P side of the window only (OUT from mid - 0.3 V to mid + 0.1 V). Above mid + 0.15 V the N half's feed sets the figure.

## What failed

With MB2 and LS_P at pfet_01v8_lvt 180/1.5 and 5 uA, the rout bench at ss_cold (schematic) reads 22.98 kohm least, at mid - 0.165 V, with 243.6 kohm at the mid - 0.3 V end and sink_p_vds_at_min = 0.029 V. The replica alone needs 0.644 V of VSG at 5 uA (operating point of the device alone, ss_cold, schematic), so G_P (the sink's VDS) stays below 0.1 V from mid - 0.3 V up to mid - 0.07 V, the sink's current follows OUT there, and the P assist takes over inside the window.

## Attempts

Figures from the rout bench at ss_cold on the schematic, P side of the window. The bench's own rout_min_kohm and sink_p_vds_at_min also cover the N side and are given in the text when they differ.

| Attempt | Change | mid - 0.3 V | mid + 0.1 V | mid + 0.3 V (N side) | least on the P side | sink_p_vds there |
|---|---|---|---|---|---|---|
| first cut | MB2 and LS_P 180/1.5 at 5 uA, sink 32/4 | 243.6 kohm | 1457 kohm | 33.7 kohm | 22.98 kohm at mid - 0.165 V | 0.029 V |
| 1 | MB2 four repeats of 172/0.35 at 5 uA, LS_P one 172/0.35 at 1.25 uA, sink 8/4 | 830.8 kohm | 1022 kohm | 32.9 kohm | 830.8 kohm at mid - 0.3 V | 0.128 V |
| 2 | LS_P one 60/1.5 unit at a third of MB2's current (MB2 three units, 5 uA in all), sink split into 10.67/4 under LS_P and two 10.67/4 straight from OUT, 25 x 25 um cap from G_P to OUT | 1927 kohm | 1825 kohm | 33.8 kohm | 44.96 kohm at mid - 0.165 V | 0.029 V |

Attempt 1 met the P side at ss_cold, with the sink at 0.128 V or more over the whole window. The bench's least, 29.3 kohm at mid + 0.29 V with sink_p_vds_at_min = 0.715 V, is the N half's feed at 37 mV. It moved XP below OUT at every other corner (XP - OUT at mid-supply on the rout bench: -44 mV at tt, -63 mV at ss_hot, -43 mV at ff_cold, -208 mV at ff_hot, against -4 to -8 mV in the first cut), so it was not kept:

| Run (schematic) | first cut | attempt 1 |
|---|---|---|
| rout bench, XP - OUT at mid, ff_hot | -3.6 mV | -208 mV |
| transfer bench, XP - OUT at +8 mA, ff_hot | -21.0 mV | -237.8 mV |
| transfer bench, XP - OUT at +8 mA, ss_hot | -13.7 mV | -86.4 mV |
| transfer bench, gain of the positive half, ss_hot | 9.85 | 9.19 |
| thd bench, thd_8ma, ff_hot, 1.62 V | -41.36 dB | -27.32 dB |
| thd bench, thd_8ma, ss_hot, 1.62 V | -45.96 dB | -32.45 dB |

## Attempt 2

Attempt 2 keeps the follower's and the replica's current density, which set XP - OUT, and only takes current out of the part of the shifter that runs short of headroom. MB2 becomes three 60/1.5 units and LS_P one, so both still run at the first cut's current density (and need the same VSG), but LS_P carries a third of MB2's 5 uA. Its sink becomes a third of the old 32/4 (10.67/4), and the other two thirds (two more 10.67/4) sink straight from OUT, where they never leave saturation, so the P half still takes the N feed's current out of OUT. LS_P's gate capacitance is now a third of MB2's, which left G_P held too weakly near loop B's crossover (62.0 deg at ff_hot, loop bench, schematic), so a 25 x 25 um cap_mim_m3_1 ties G_P to OUT.

The sink still leaves saturation at the same OUT, because the replica needs the same 0.644 V, but a third of the current collapses. The least point on the P side moved from 22.98 to 44.96 kohm, still at mid - 0.165 V with the sink at 0.029 V, and both ends of the P side rose (rout bench, ss_cold, schematic). The bench's own least, 29.95 kohm at mid + 0.29 V with sink_p_vds_at_min = 0.458 V, is the N half's feed, as before.

A quarter through LS_P gave 51.3 kohm on the P side but 547.7 kohm at ss_hot, and a half gave 36.2 kohm on the P side and 563.0 kohm at ss_hot. Without the sinks from OUT, rout at ss_hot fell to 507.9 kohm with a third and to 496.7 kohm with a quarter (rout bench, schematic). The least point at ss_hot (mid + 0.23 V) is a net negative conductance there. M12's current rises with OUT by 2.9 uS, ten times M11's 0.34 uS, and the first cut's sink, at 0.28 uS, was cancelling part of it.

The rows of the note on loop B's Miller cap stayed met at all five corners, and rout at every other corner stayed above 550 kohm. The figures:

| Run (schematic) | before | attempt 2 |
|---|---|---|
| rout bench, least on the P side, ss_cold | 22.98 kohm | 44.96 kohm |
| rout bench, rout_min_kohm, ss_hot | 572.98 kohm | 555.31 kohm |
| rout bench, rout_min_kohm, tt | 890.79 kohm | 912.45 kohm |
| rout bench, rout_min_kohm, ff_cold | 945.47 kohm | 928.70 kohm |
| rout bench, rout_min_kohm, ff_hot | 642.09 kohm | 639.80 kohm |
| rout bench, XP - OUT at mid, ff_hot | -3.6 mV | -3.5 mV |
| transfer bench, XP - OUT at +8 mA, ff_hot | -21.0 mV | -20.9 mV |
| thd bench, thd_8ma, ff_hot, 1.62 V | -41.33 dB | -41.38 dB |
| loop bench, pm_loop_b, worst corner (ff_hot) | 64.38 deg | 68.34 deg |
| ac bench, bw_mhz, ss_hot | 1.770 MHz | 1.767 MHz |
| transfer bench, gain, lowest and highest corner | 9.943 to 10.070 | 9.946 to 10.070 |
| idle bench, iq_ua, tt | 276.61 uA | 276.62 uA |

The testmode bench at ss_cold read a test gain error of -0.026 % against -0.030 % before (schematic).

Attempt 2 was not kept in the cell. It moves the row's own figure (the least over the whole window at ss_cold) only from 22.98 to 29.95 kohm, because the N half's end then sets it, against 500 kohm wanted. For that it adds three devices and a 25 x 25 um cap to the drawn cell, and it takes rout at ss_hot from 573 to 555 kohm, the corner with the least margin once the drawn cell's wiring is added. The half keeps the first cut's follower, replica and sink with the Miller cap of the note on loop B.

## Cause

A short pfet_01v8_lvt that needs little VSG at ss_cold needs almost none at the hot corners. At ff_hot the 172/0.35 replica of attempt 1 conducts its current at a VSG (and so a VSD) of 5 mV, far out of saturation (rout bench, ff_hot, schematic: G_P = 0.695 V with OUT at 0.700 V), while MB2 runs with hundreds of millivolts across it. At equal current the saturated device needs about 0.2 V less VSG, and XP settles that far below OUT. DIBL is the smaller part of it.

The table gives, for pfet_01v8_lvt at 5 uA with the body on the source, the diode's VSG at ss_cold and at ff_hot, and at ff_hot the VSG at VSD = 0.8 V (the follower's at mid-supply) less the diode's, which is the main part of XP - OUT (operating points of the devices alone, schematic). The bottom of the window needs the ss_cold figure below 0.41 V for 0.1 V on the sink.

| W/L | diode VSG, ss_cold | diode VSG, ff_hot | follower less diode, ff_hot |
|---|---|---|---|
| 600/0.35 | 0.390 V | 0.005 V | -221 mV |
| 400/0.35 | 0.405 V | 0.008 V | -202 mV |
| 100/0.35 | 0.461 V | 0.026 V | -143 mV |
| 600/0.5 | 0.484 V | 0.022 V | -105 mV |
| 60/0.5 | 0.586 V | 0.105 V | -51 mV |
| 180/1.5 | 0.644 V | 0.161 V | -13 mV |
| 60/1 | 0.668 V | 0.203 V | -16 mV |

Every geometry moves by 0.38 V or more from ss_cold to ff_hot. Only those that need 0.64 V or more at ss_cold keep the replica far enough into saturation at ff_hot for XP to stay within about 15 mV of OUT. Of the 600/0.35 offset at ff_hot, about 188 mV comes from the replica's own VSD (5 mV against 0.33 V) and about 33 mV from DIBL between 0.33 and 0.8 V.

The long sink also limits the figure at the bottom. The 32/4 sink at 5 uA has 2.8 uS of output conductance at 0.12 V and 0.44 uS at 0.5 V (operating point of the device alone, ss_cold, schematic), and that current reaches OUT through LS_P one for one, so 2.8 uS alone is more than the 2 uS that 500 kohm allows. Attempt 1 ran the shifter at a quarter of the follower's current for that reason.

## What is left on the P side

Attempt 2 also shows what a diode replica leaves even with a sink of no conductance. The decomposition of the rout bench's current at mid - 0.165 V (ss_cold, schematic) has two parts of similar size:

| Part | first cut | attempt 2 |
|---|---|---|
| sink current through LS_P (slope) | 31.7 uS | 10.4 uS |
| M12 against ten times M11, through XP - OUT | 12.6 uS | 12.4 uS |

The second part does not scale with the shifter's current. As the sink's current falls, MB2 still carries its full share at a VSG set by a starved replica, and XP rises above OUT by n Ut times the log of MB2's current over the replica's, until the assist holds it at its own offset (37 mV at ss_cold). That step, at 24 uS per volt of XP - OUT, moves the output current by 0.91 uA over the P side. It would need more than 0.45 V of OUT to stay under the 2 uS that 500 kohm allows, and the P side of the window is 0.4 V wide. So any replica that needs more than about 0.41 V at ss_cold keeps the P side short, whatever its current, and a replica that needs less is out of saturation at ff_hot (attempt 1).

## Where it stands

The row is still open, at 22.98 kohm (rout bench, ss_cold, schematic). The cure is a replica whose drain sits where MB2's does, as the note on the follower's size already says: LS_P folded into its own copy of MB1 and the DP sinks, with G_P driven by that fold. Its sink would then see a fixed VDS near 0.18 V. It is a loop of its own, not built. With the 600/0.35 pair, G_P would have to span from 0.12 V (ss_cold, OUT at mid - 0.3 V) to 1.44 V (ff_hot, +8 mA at 1.62 V), from the same device points. An nfet_01v8_lvt follower as the level shift from the fold node down to G_P needs 0.50 V at ss_cold and 0.32 V at ff_hot (20/0.5 at 2 uA, device alone, schematic), which leaves the fold node above VDD at the top of that span. So the fold needs a second gain stage with an output that reaches both rails.

## Later
The level shift became a replica loop (see the note on the replica loop's margin). LS_P is now MB2's copy at MB2's VSD, so a short, wide pair (2400/0.35, 0.356 V at ss_cold and -8 mA, -0.30 V at ff_hot and +8 mA, devices alone, schematic) no longer has to keep a diode in saturation, and nothing in the shifter runs out of headroom inside the window. The P side of the window reads 3.40 Mohm least at ss_cold, 22.6 Mohm at the mid - 0.3 V end, with G_P 0.166 V above VSS there, and 1.11 Mohm or more at the other four corners (rout bench, schematic, half_n as in the second cut). Over 40 mismatch samples at ss_cold the P side's least is 884 kohm (rout bench, schematic). XP - OUT over the window stays within 0.25 mV at four corners and 1.2 mV at ff_hot. The P assist (FA_P with AX_P) is gone: the follower holds XP on OUT over the whole window and the P half's side of the swing (XP - OUT at +8 mA between -0.18 and -0.52 mV, transfer bench, schematic), with thd_8ma at -45.9 dB or better at every corner and 1.62 V (thd bench, schematic).
