# half_p: the replica loop's margin on the drawn core

## What failed
With both halves drawn and extracted, the loop bench read pm_loop_b 52.84 deg at ss_cold, +7 mA, against 64.2 deg on the schematic (loop bench, ss_cold, extracted). The row's limit is 50 deg, but the row had 58.81 deg before the replica loops, so it may not fall below 55.9 deg. The worst loop of the P half was the replica loop; the mirror loop kept 80 deg at the same point.

## Cause
fp_replica sits at the fold resistor's impedance, 200 kohm at 200 um, and its drawn wiring (21.1 fF, part of it to Cc's bottom plate) puts a pole close enough under the loop's crossover to cost about a quarter of a degree per fF (the note on the replica loop's wiring). Rearranging the tiers had already taken what the drawing could give.

## Fix
The scratch copies of the extracted loop deck at ss_cold, points +5 to +8 mA, read the replica loop at 52.84 deg as drawn, 59.02 deg with XCLG at 60 x 60 um, 62.43 deg with RFOLD at 150 um and 67.40 deg with both (loop bench deck, ss_cold, extracted, device sizes edited in the netlist). RFOLD went to 150 um, which needs no more area and moves fp_replica's pole up by a third, while the stage's gain times the resistor times the unit current stays near 68 V against the 60 V that 1 % of replica current needs. The larger XCLG would have slowed the gate, whose lag behind OUT already sets the P half's THD at ss_hot (the note on the model's THD after the replica loops).

## Result
pm_loop_b 62.79 deg at ss_cold, the worst corner, and pm_loop_a 60.86 deg at ff_hot (loop bench, five corners, extracted, clean-clone CI run on commit f527b3e).
