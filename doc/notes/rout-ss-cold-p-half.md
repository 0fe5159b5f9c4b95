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

Attempt 1 met the P side at ss_cold, with the sink at 0.128 V or more over the whole window. The bench's least, 29.3 kohm at mid + 0.29 V with sink_p_vds_at_min = 0.715 V, is the N half's feed at 37 mV. It moved XP below OUT at every other corner (XP - OUT at mid-supply on the rout bench: -44 mV at tt, -63 mV at ss_hot, -43 mV at ff_cold, -208 mV at ff_hot, against -4 to -8 mV in the first cut), so it was not kept:

| Run (schematic) | first cut | attempt 1 |
|---|---|---|
| rout bench, XP - OUT at mid, ff_hot | -3.6 mV | -208 mV |
| transfer bench, XP - OUT at +8 mA, ff_hot | -21.0 mV | -237.8 mV |
| transfer bench, XP - OUT at +8 mA, ss_hot | -13.7 mV | -86.4 mV |
| transfer bench, gain of the positive half, ss_hot | 9.85 | 9.19 |
| thd bench, thd_8ma, ff_hot, 1.62 V | -41.36 dB | -27.32 dB |
| thd bench, thd_8ma, ss_hot, 1.62 V | -45.96 dB | -32.45 dB |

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

## Where it stands

A diode-connected replica cannot give MB2's VSD to LS_P, and no size or current density meets both ends of the corner range, so the cell keeps the first cut's follower and shifter and the row is still open. The cure is a replica whose drain sits where MB2's does, as the note on the follower's size already says: LS_P folded into its own copy of MB1 and the DP sinks, with G_P driven by that fold. Its sink would then see a fixed VDS near 0.18 V. It is a loop of its own, not built. With the 600/0.35 pair, G_P would have to span from 0.12 V (ss_cold, OUT at mid - 0.3 V) to 1.44 V (ff_hot, +8 mA at 1.62 V), from the same device points. An nfet_01v8_lvt follower as the level shift from the fold node down to G_P needs 0.50 V at ss_cold and 0.32 V at ff_hot (20/0.5 at 2 uA, device alone, schematic), which leaves the fold node above VDD at the top of that span. So the fold needs a second gain stage with an output that reaches both rails.
