# half_n: rout at the top of the window with the replica loop

## What failed
With the replica loop in half_n, rout at mid + 0.3 V rose at ss_cold from 26.8 to 495.9 kohm, but fell at the corners that met it before: 1230 to 512 kohm at tt, 898 to 134 kohm at ss_hot, 17259 to 811 kohm at ff_cold and 1172 to 709 kohm at ff_hot (rout bench, schematic, half_p and input_ab unchanged). Among the crossings, sf_hot, fs_hot and ff_hot_low now read 97 to 160 kohm at that end.

## Cause
Half_n's own part of the slope is small. We took the device currents of the rout bench's circuit (schematic) and split the slope at mid + 0.3 V into the P half (M12 less LS_P), ten times input_ab's pfet leg into XN, and the rest of half_n:

| Corner | Total | P half | input_ab leg, x10 | half_n |
|---|---|---|---|---|
| tt | 1.92 uS | 1.63 uS | 0.27 uS | 0.03 uS |
| ss_cold | 1.97 uS | 1.60 uS | 0.47 uS | -0.10 uS |
| ss_hot | 7.27 uS | 5.82 uS | 1.43 uS | 0.02 uS |
| ff_cold | 1.23 uS | 0.95 uS | 0.24 uS | 0.04 uS |
| ff_hot | 1.38 uS | 1.06 uS | 0.27 uS | 0.06 uS |

The diode replica's feed used to hide the first two terms. Its current entered OUT through LS_N, and near the top of the window it ran short of VSD, so its current fell as OUT rose. That negative slope cancelled much of M12's rising current and of the pfet leg's (the note on rout at ss_cold on the N side has the same effect in the first cut). The replica loop's current is held by its fold and no longer moves with OUT, so the other halves' terms show in full. The largest is M12 against ten times M11, through the old P replica's XP - OUT.

Over the whole window half_n's own term is at most 0.45 uS (ss_hot, at mid - 0.3 V) at the five corners and 0.42 uS at the crossings, that is 2.2 Mohm or more. At the bottom of the window most of it was Ion, the cascoded unit that returns MA2's current from XN, whose conductance reaches OUT ten times: 0.93 uS at ss_hot with the unit's 2/1 cascode (rout bench circuit, schematic).

## Fix
Ion's cascode became 8/4 (same W/L, so the same VGS), which takes its share at ss_hot to 0.39 uS. Nothing else in half_n: the top of the window waits for the new P half and for input_ab's pfet turnaround leg, which the plan holds to 0.05 uS at XN.

Over the 40 fixed-seed mismatch runs at ss_cold (rout bench, schematic) rout at mid + 0.3 V reads 324 to 1080 kohm (median 494). In the five worst runs half_n's own term stays within 0.14 uS, and the P half (1.5 to 2.4 uS) and the pfet leg (0.4 to 0.9 uS) make the rest. XN - OUT over those runs has a spread of 2.3 mV (one sigma) but moves by less than 0.2 mV across the window in any of them. The bench's least point stays on the P side, 20.4 to 25.9 kohm.
