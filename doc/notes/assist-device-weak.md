# half_n, half_p: the auxiliary devices were too weak to hold the far side

## What failed
With the first, smaller auxiliary devices AX_N and AX_P the rout bench at the slow corners still showed the output impedance collapsing at the far end of the window (rout bench, ss_cold, schematic, before the first commit; the figures of that run were not kept), where the main follower runs out of gate drive (design review R9).

## Cause
The assist can only add the current that its auxiliary device can carry at the headroom left on DN or DP. At ss, -40 C the first device in parallel with the follower needed more gate drive than the assist's output could give.

## Fix
AX_N is pfet_01v8_lvt 40/0.5 and AX_P nfet_01v8_lvt 20/0.5, and the assist pairs are 2:1 so that the auxiliary device stays off until XN or XP leaves OUT by about 20 mV. The far side at ss_cold is still short of the limit for another reason (see the note on the shifter feed at the slow corners).
