# input_ab: turnaround mirrors at L = 0.5 um put the gain 2 % off

## What failed
The first input_ab used L = 0.5 um for the cascoded turnaround mirrors. The transfer bench at tt (schematic) fitted a gain about 2 % away from 10 A/A (transfer bench, tt, schematic, in the session before the first commit; the run's log was not kept).

## Cause
At L = 0.5 um the mirror devices' own output conductance and the threshold shift with drain voltage (DIBL) are large enough that the remaining difference in drain voltage between the diode side and the output side, a few tens of millivolts with the low-voltage cascode, changes the mirrored current by a percent or more.

## Fix
The turnaround mirrors and their cascodes are L = 1 um (pfet_01v8_lvt W = 120, nfet_01v8_lvt W = 40), which also gives them the gate area the mismatch budget asks for (design review R7).
