# half_n: loop A and the low-density follower

This note belongs to the attempts on rout at ss_cold on the N side, which were not kept in the cell; the compensation below went with them.

## What failed
When MA2 moved to 1500/0.5 at 2.5 uA for the rout window at ss_cold (see the note on rout at ss_cold on the N side), loop A kept only 53.6 deg at -8 mA, with Cc_N still at 78 x 78 um to VSS (loop bench, ss_hot, schematic). The loop gain's phase dipped to -127 deg near 0.5 MHz and came back to -57 deg at 5 MHz, and the -8 mA crossover at 0.64 MHz fell into that dip. A 45 x 45 um cap from G_N to OUT, meant to hold MA2's gate still, made it worse: 24.0 deg at -1 mA and 31.8 deg at -3 mA, with crossovers near 5 to 6 MHz (loop bench, ss_hot, schematic).

## Cause
At 0.8 nA per square the follower's gate capacitance is large against its transconductance. MA2 has gm = 54.9 uS and Cgg = 2.04 pF at ss_hot, a pole at 4.3 MHz, and 88.5 uS against 2.14 pF at ss_cold, 6.6 MHz (operating point of the rout bench at mid, schematic). The first cut's 60/0.5 at 5 uA had 0.12 pF. Loop A crosses at 5 to 20 MHz near M13's saturation edge, so with G_N held that pole alone takes most of the margin, which is what the cap on G_N showed. Without the cap, G_N hangs on LS_N's 5.5 uS and follows XN through MA2's gate capacitance above a few hundred kHz, which moves the loss into the dip that was seen.

## Fix (in the attempt)
Cm_N, a 32 x 32 um cap from FN to XN, carries XN's signal to the mirror gate directly above MA2's pole, so loop A no longer depends on the follower's speed there. Cc_N to VSS was cut from 78 x 78 um to 60 x 60 um, because with both caps at full size the ac bench read only 1.42 MHz at ss_hot (schematic). G_N keeps no cap.

| Corner | Loop A, worst point (loop bench) | Bandwidth (ac bench) |
|---|---|---|
| tt | 82.2 deg at +1 mA | 2.21 MHz |
| ss_cold | 87.0 deg at +1 mA | 1.86 MHz |
| ss_hot | 78.0 deg at +1 mA | 1.77 MHz |
| ff_cold | 83.5 deg at +1 mA | 2.87 MHz |
| ff_hot | 82.4 deg at +4 mA | 2.77 MHz |

All on the schematic with the wire estimates. Note that the margin is large but the crossover is high: at ss_hot loop A crosses at 15 to 30 MHz from -7 to -1 mA with 92 to 124 deg of margin, and at -8 mA the loop gain stays within 2.5 dB of 0 dB from 1 to 20 MHz with the phase between -15 and -45 deg (loop bench, ss_hot, schematic, before the diode cascode was added). Poles that the drawn cell adds above 30 MHz, on GN's bus or on XN, will therefore cost margin, and the extracted loop bench should be read at those points.
