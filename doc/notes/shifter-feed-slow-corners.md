# half_n, half_p: the level shifter's feed runs out of headroom at the slow corners

## What failed
The rout bench at ss_cold (schematic) reads about 24 kohm at one end of the window against 500 kohm wanted, while tt reads above 700 kohm.

## Cause
At 1.62 V and -40 C the shifter's feed device (the long pfet that feeds LS_N, and its copy in the P half) is left with tens of millivolts of VDS when OUT sits at the far end of the window. It leaves saturation, its current then follows OUT, and that change reaches OUT one for one through the replica. This is the far-side starvation foreseen by design review R1 and R9.

## Fix
Not fixed in the first cut. The row is listed in signoff/pending with the figures at both ends of the window; the attempts to meet it (a feed that tracks OUT, or a shifter referred to the other rail) come in a later issue.
