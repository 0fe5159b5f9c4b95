# half_n: rout at ss_cold on the N side of the window

These attempts ran the N half's level shifter and sense follower near 0.8 nA per square, so that LS_N's feed stays in saturation over the whole rout window at ss_cold. LS_N was nfet_01v8_lvt 150/0.5 on a feed of 0.25 uA, and MA2 the same device ten times wider at ten times the current. The feed, its diode and the fold's sources into DN were all copies of one pfet_01v8_lvt cell of 10/4, and the diode had a copy of MA1 as its cascode, so that it sat at DN's VSD. Loop A was compensated by Cc_N on the mirror gate and Cm_N from the mirror gate to XN (see the note on loop A and the low-density follower). The attempts were not kept in the cell, for the reasons under Status below.

## What failed
The rout bench at ss_cold read 23.0 kohm least, at OUT = mid - 0.165 V on the P half's side of the window, and 33.7 kohm at the mid + 0.3 V end (rout bench, ss_cold, schematic, first cut). On the N side LS_N's feed ran out of VSD. VDD - G_N fell from 0.31 V at mid to 0.16 V at mid + 0.15 V and 0.031 V at mid + 0.3 V, and XN - OUT went from 4.0 mV to -24.4 mV.

## Cause
LS_N and MA2 were 60/0.5 at 5 uA each, about 42 nA per square, where nfet_01v8_lvt needs 0.50 V of VGS at ss_cold. With OUT at 1.11 V this put G_N at 1.589 V, so the 5 uA feed was in triode with 55 uS of drain conductance and carried only 2.2 uA (operating point of the rout bench at mid + 0.3 V, ss_cold, schematic). The feed's current enters OUT through LS_N, so that conductance reached OUT one for one, and the starved shifter let XN fall below OUT.

## Attempts
Every figure in this table is from the rout bench at ss_cold on the schematic. The bench's least point is on the P half's side in all three rows, so the last columns give the N side separately.

| | Least rout | At | mid - 0.3 V end | mid + 0.3 V end | feed_n_vsd_at_min | Least on the N side | VDD - G_N at mid + 0.3 V |
|---|---|---|---|---|---|---|---|
| First cut | 23.0 kohm | mid - 0.165 V | 243.6 kohm | 33.7 kohm | 0.470 V | 33.7 kohm at mid + 0.3 V | 0.031 V |
| Attempt 1 | 23.05 kohm | mid - 0.165 V | 243.5 kohm | 425.5 kohm | 0.582 V | 425.5 kohm at mid + 0.3 V | 0.120 V |
| Attempt 2 | 23.07 kohm | mid - 0.165 V | 246.6 kohm | 454.2 kohm | 0.581 V | 454.2 kohm at mid + 0.3 V | 0.118 V |

In attempt 1 the follower and shifter moved to low density (MA2 1500/0.5 at 2.5 uA, LS_N 150/0.5 at 0.25 uA), the feed became one cell of a 20-cell diode, DN got 30 cells and Ion became half a unit. The feed then kept 0.120 V at the top of the window and XN stayed within 11 mV of OUT over the whole window. MA2 however ran at only 8.73 times the feed current instead of 10 (operating point of the rout bench at mid, ss_cold, schematic), and the same sources gave 8.5 to 9.4 times over the five corners. MA2's current is the difference of the 30 cells into DN and MA1's unit, so the few percent between the cells at DN's 0.18 V and the diode at its own VSG came out three times larger.

In attempt 2 the diode got a cascode that is a copy of MA1 on VGA, so it sits at DN's VSD, and the pfet cells are drawn as 5 um fingers like the rest of the cell. MA2 then runs at 9.55 to 10.04 times the feed at tt, ss_cold, ss_hot and ff_cold (operating point of the rout bench at mid, schematic). At ff_hot the cell's VSG is only 0.23 V, the cascode runs short of VSD and the ratio reads 11.3, which still leaves XN 5.4 mV above OUT at mid there. XN - OUT at ss_cold is now 7.3 mV at the mid - 0.3 V end, 3.2 mV at mid and -2.8 mV at the mid + 0.3 V end. The far-side assist stays off over the whole window at every corner. AX_N carries 2 nA or less at four corners and 0.25 to 0.29 uA at ff_hot, which is its own leakage at VSG = -0.05 V and changes by 15 % across the window.

## What holds the top end
The least rout on the N side is now at the mid + 0.3 V end, where three terms add up (operating points of the rout bench, schematic, every 10 mV, slopes of the device currents). The first is the P half (M12's path and LS_P's sink). The second is input_ab's pfet turnaround leg, whose output conductance at XN reaches OUT ten times over and rises as XN nears VDD. The third is everything in half_n itself, the feed included. Its sign is opposite to the other two, mostly because MA2's DIBL makes XN climb slightly slower than OUT.

| Corner | Total | P half | input_ab leg at XN, times 10 | half_n | rout |
|---|---|---|---|---|---|
| tt | 2.37 uS | 1.60 uS | 1.08 uS | -0.31 uS | 422 kohm |
| ss_cold | 2.20 uS | 1.59 uS | 1.52 uS | -0.90 uS | 454 kohm |
| ss_hot | 9.18 uS | 5.75 uS | 3.55 uS | -0.12 uS | 109 kohm |
| ff_cold | 1.63 uS | 0.94 uS | 1.01 uS | -0.32 uS | 615 kohm |
| ff_hot | 1.78 uS | 1.01 uS | 1.06 uS | -0.30 uS | 562 kohm |

So the N side at ss_cold stays short of 500 kohm through terms outside this cell. We did not trim half_n's own term against them, because the two outside terms change by a factor of three to six between corners. The feed's own share at the top is -0.26 uS at ss_cold and under 0.03 uS elsewhere.

The same two outside terms were there in the first cut, but its feed hid them at tt and ss_hot. At the top of the window its 5 uA feed had 0.18 V of VSD at tt and 0.15 V at ss_hot. Its conductance there (-3.2 uS at tt, -7.3 uS at ss_hot) offset the other terms (2.1 uS and 7.8 uS) and left -1.1 uS and 0.46 uS, which is how those corners read 891 and 573 kohm (operating points of the rout bench, schematic, first cut). With a feed that stays saturated the sum shows, and the rout bench now reads 422 kohm at tt and 108 kohm at ss_hot at the mid + 0.3 V end (schematic). At ss_hot the input_ab leg's own output conductance grows from 0.064 uS at mid to 0.355 uS at the top, so both outside terms have to shrink before either corner meets the row again.

## Status
Attempt 2 met the N side's headroom (0.118 V or more on the feed over the whole window at ss_cold) but not the row: 454 kohm at the N side's end and 23.07 kohm least on the P half's side (rout bench, ss_cold, schematic). It also took rout below 500 kohm at two corners where the first cut meets it (422 kohm at tt and 108 kohm at ss_hot, both at the mid + 0.3 V end) and left thd_8ma 0.46 dB inside its limit at ff_hot and 1.62 V (see the note on THD at ff_hot). A change that fails two met corners to gain nothing on the row's figure is not an improvement, so half_n keeps the first cut's follower, shifter and feed. Meeting the N side needs the two outside terms above to shrink first: the P half's conductance near the top of the window and input_ab's pfet turnaround leg.

## Later
When input_ab's turnarounds went to L = 2 (see the note on thd_8ma over mismatch), the pmos leg's term in the table above shrank and the feed's showed: 460 kohm at tt and 506 kohm at ss_hot at the mid + 0.3 V end (rout bench, extracted). The feed, its diode and the two copies into DN are now 128/4 (from 64/4), which reads 1002 kohm at tt and 1730 kohm at ss_hot at that end (rout bench, extracted). The row at ss_cold is unchanged: 22.43 kohm least on the P half's side and 30.35 kohm at the mid + 0.3 V end (rout bench, ss_cold, extracted).

The level shift later became a replica loop (see the note on the level shift as a replica loop in half_n). It holds G_N 0.110 V under VDD at the mid + 0.3 V end at ss_cold, where rout reads 495.9 kohm and half_n's own part of the slope is -0.10 uS; the rest is the P half and input_ab's pfet leg (rout bench, schematic).
