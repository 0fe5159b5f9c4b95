# half_p: Iop and FP's unit leave saturation near VDD

Two current sources of the P half sit close to VDD. Iop returns the follower's unit into XP, which follows OUT up to mid + 0.3 V in the rout window and mid + 0.4 V at +8 mA. FP's unit feeds MB1, and FP sits one VSG of M11 below VDD at quiescent, higher still when the P half idles. Every change of Iop's current reaches OUT ten times. Every change of FP's unit moves MB2's current (the two sinks less that unit) away from LS_P's, whose copy of the unit sits at fp_replica with plenty of room.

## What failed
With the follower held by the replica loop, the diode replica's slope no longer covered these two sources (rout bench, schematic):

- At ss_hot and mid + 0.27 V, Iop's current reached OUT at -5.7 uS, against 2 uS for the whole output at 500 kohm. The bench read 375.8 kohm there.
- At ff_hot and mid-supply, FP's unit gave 4.30 uA and its copy on fp_replica 5.22 uA. MB2 ran 18 % above LS_P and XP sat 7.2 mV above OUT.

## Cause
Both were the cascoded unit of the bias tree (pfet_01v8_lvt 4/1 on VBP with its 4/1 cascode on VBPC). At 5 uA and ss_hot the unit runs in strong inversion with a VDsat of 0.26 V, and so does its cascode, so the pair needs about 0.5 V. Iop had 0.54 V at mid + 0.27 V and 1.62 V, the unit itself only 0.22 V of it (operating point, rout bench deck, ss_hot, schematic). At ff_hot and 1.98 V, FP sat at 1.70 V, and FP's unit and cascode had 0.15 and 0.13 V.

## Fix
The half makes its own pfet bias for these sources. One unit nfet sink (VBN, with its VBNC cascode) pulls 5 uA through a pfet_01v8_lvt 40/2 diode, which sees the copies' VSD through a cascode of its own, and through 55 um of res_high_po between the two gates (PBG and PBC). The 40/2 devices run at 0.25 uA per square, near weak inversion, and the resistor's drop (5 uA in about 55 kohm at tt) sets the VSD of each copy. Iop, FP's unit and the replica fold's copy of FP's unit are copies of that pair.

Figures from the rout bench deck with the device currents saved (schematic):

| | Units of the bias tree | Own bias |
|---|---|---|
| Iop's share of the output conductance, ss_hot, mid + 0.27 V | -5.67 uS | -0.22 uS |
| Iop's share, ss_hot, mid - 0.3 V | -0.84 uS | -0.07 uS |
| MB2's current against LS_P's, ff_hot, mid-supply | +18 % | +1.9 % |
| XP - OUT, ff_hot, mid-supply | 7.2 mV | 0.9 mV |
| MB2's current against LS_P's, ss_hot, mid-supply | +3.7 % | 0.0 % |

At ff_hot FP still comes within 0.28 V of VDD at quiescent, and the remaining 1.9 % is that. It costs one unit of supply current. The N half has the mirror case for Ion near VSS at the bottom of the window and for FN's unit sink when the N half idles.
