# half_n, half_p: the shifters' current sources leave saturation inside the rout window at ss_cold

## What failed
The rout bench at ss_cold (schematic, commit b2b0eb1) read 23.0 kohm least, at OUT = mid - 0.165 V, with 244 kohm at the mid - 0.3 V end and 33.7 kohm at the mid + 0.3 V end, against 500 kohm. The same run read 891 kohm at tt.

## Cause
The rout bench now writes the headroom of both shifters' current sources across the window. Rerun on commit b2b0eb1 (rout bench, ss_cold, schematic):

| OUT - mid | -0.3 | -0.15 | -0.09 | 0 | +0.15 | +0.3 V |
|---|---|---|---|---|---|---|
| VSD of the N shifter's feed (VDD - G_N) | 0.605 | 0.455 | 0.395 | 0.305 | 0.157 | 0.031 V |
| VDS of the P shifter's sink (G_P) | 0.002 | 0.037 | 0.082 | 0.169 | 0.318 | 0.467 V |

The P shifter's sink is in triode over the whole lower half of the window, and the N shifter's feed over the top 0.15 V. Both shifters ran near 40 nA per square (nfet_01v8_lvt 60/0.5 and pfet_01v8_lvt 180/1.5 at 5 uA), where they need 0.51 V and 0.64 V at ss_cold. Where the sink starves, LS_P's current falls, G_P no longer tracks OUT, and the P assist takes over and holds XP about 37 mV above OUT. Its handover (XP - OUT from 3 to 36 mV between mid - 0.09 and mid - 0.21 V) is where rout is least. The earlier version of this note blamed the feed alone, from the plan's headroom analysis; the operating points show the sink, and the assist's handover, as well.

## Fix
The followers and shifters of both halves were redesigned for low density; the attempts and their figures are in the notes on rout at ss_cold for each half.
