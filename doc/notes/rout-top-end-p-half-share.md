# rout at the top of the window once the P half tracks

With the replica loop, XP follows OUT to within 0.25 mV over the rout window at tt, ss_cold, ss_hot and ff_cold (1.2 mV at ff_hot), and the P half's own share of the output conductance stays below 0.7 uS everywhere in the window. The P side of the window now reads 1.1 Mohm or more at all five corners (rout bench, schematic, half_n as in the second cut).

## What failed
The bench's least moved to the other end of the window at two corners where the second cut met the row. At tt the mid + 0.3 V end fell from 1230 to 461 kohm, and at ss_hot from 898 to 223 kohm (rout bench, schematic, old and new half_p against the second cut's half_n and input_ab).

## Cause
We split the current that the bench forces into OUT into the P half's part (M12 less LS_P's current) and the rest (half_n, input_ab's legs, test_path), from device currents saved in the rout bench deck (schematic):

| Corner, OUT | Total | P half, second cut | P half, replica loop | Rest, both runs |
|---|---|---|---|---|
| tt, mid + 0.295 V | -0.67 to -1.98 uS | +1.60 uS | +0.30 uS | -2.27 uS |
| ss_hot, mid + 0.295 V | +1.25 to -4.08 uS | +5.67 uS | +0.35 uS | -4.43 uS |
| ss_hot, mid - 0.295 V | -0.62 to +0.82 uS | -0.79 uS | +0.64 uS | +0.18 uS |

The rest is the same in both runs, to the last digit. In the second cut the P half's own conductance at the top (Iop leaving saturation, and the diode replica's slope, see the note on half_p's sources near VDD) cancelled most of it. The replica loop and the P half's own bias remove that term, and the N side's terms show. They are the ones the N-half note on rout at ss_cold lists: the N half's own feed and input_ab's pmos turnaround leg at XN, ten times over.

## Fix
None in half_p. Trimming the P half's conductance against terms of other blocks would not hold across corners (the rest changes from -2.3 to -4.4 uS between tt and ss_hot). The top end belongs to half_n and to input_ab's pmos leg.
