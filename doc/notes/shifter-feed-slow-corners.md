# half_n, half_p: the level shifter's feed runs out of headroom at the slow corners

## What failed
The rout bench at ss_cold (schematic, in the CI run of the README) reads 23.0 kohm least, at OUT = mid - 0.165 V, with 244 kohm at the mid - 0.3 V end and 33.7 kohm at the mid + 0.3 V end, against 500 kohm wanted. The same run reads 891 kohm at tt.

## Cause
The cause below is the plan's headroom analysis (its main risk), which the position of the minimum agrees with; the feed devices' operating points were not printed. At 1.62 V and -40 C the shifter's feed device (the long pfet that feeds LS_N, and its copy in the P half) is left with tens of millivolts of VDS when OUT sits at the far end of the window. It leaves saturation, its current then follows OUT, and that change reaches OUT one for one through the replica. This is the far-side starvation foreseen by design review R1 and R9.

## Fix
Not fixed in the first cut. The row is listed in signoff/pending with the figures at both ends of the window; the attempts to meet it (a feed that tracks OUT, or a shifter referred to the other rail) come in a later issue.
