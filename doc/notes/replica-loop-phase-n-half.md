# half_n: the replica loop's phase margin

The replica loop runs from LG through LS_N into dn_replica, through the MA1 copy into fn_replica, and through the second stage back onto LO. fn_replica integrates at DC, so the loop has two integrators at low frequency, and a series R_z C_z from fn_replica to VSS gives it a zero. Above that zero the loop gain is gm(LS_N) x R_z x Gm(stage) / (2 pi C(LG)), and LG is the pole that sets the crossover.

## What failed

The first version had one unit through MA1, a 32 x 32 um C_z (2 pF, zero near 0.8 MHz), 40 x 40 um from LG to OUT, 215 k between the stage's sources and no phase-advance cap, with Cc_N at 60 x 60 um and the Miller cap XCMN at 36 x 36 um. The loop bench (schematic) read the replica loop at 32.5 deg at ff_hot, 40.0 at ff_cold, 41.4 at tt, 42.8 at ss_hot and 48.4 at ss_cold, with crossovers between 1.5 and 3.4 MHz. Loop A was at 60 deg or more.

## Cause

We split the loop at LG in a copy of the loop bench's deck (ff_hot, -7 mA, schematic): the short-circuit current at LO per volt at LG, and the impedance at LG with the stage taken off. At the 2.5 MHz crossover the forward part lagged its ideal by 42 deg instead of the zero's 19 deg, and the impedance at LG read -105 deg instead of -90 deg.

| Part at 2.5 MHz | Phase lag beyond the ideal |
|---|---|
| LG to the current in the MA1 copy (the dn_replica pole) | 19 deg |
| fn_replica's own capacitance on R_z | 3 deg |
| impedance at LG | 15 deg |

The dn_replica pole comes from the replica's 1800 um of drain on the MA1 copy's source, about 7 MHz at ff_hot with one unit. The excess at LG comes from the follower's gate capacitance to XN: XN follows LG through MA2, but XN also carries the Miller cap to FN, so it lags (36 deg behind LG at 2.5 MHz in the same deck) and MA2's gate capacitance is no longer bootstrapped. The zero itself costs 18.6 deg at a third of the crossover, as planned, so the total left about 40 deg of margin.

## Fix

Each step below was run on the loop bench at ff_hot and ss_hot (schematic). The worst replica point is given.

| Change | ff_hot | ss_hot |
|---|---|---|
| first version | 32.5 deg | 42.8 deg |
| MA1 and its copy at two units (fold sources three units) | 35.9 deg | 45.7 deg |
| C_z 45 x 45 um instead | 41.4 deg | 50.5 deg |
| LG to OUT 60 x 60 um instead | 38.7 deg | 47.0 deg |
| all three, 160 k between the stage's sources | 51.7 deg | 58.7 deg |
| and a 9 x 9 um cap across the 160 k | 59.2 deg | 70.5 deg |
| C_z 55 x 55 um, phase-advance cap 11 x 11 um | 66.2 deg | 79.2 deg |

The cap across the stage's degeneration advances the phase: its zero sits near 4 MHz and its pole near gm of the pair over that cap, about ten times higher, so it wins back most of the dn_replica pole at the crossover. The loop gain at -180 deg (about 17 MHz) stays near -13 dB. The last column of the table is the cell as kept, together with Cc_N back at 78 x 78 um, which took loop A from 63.5 to 66.3 deg at ff_hot. Without that cap the kept cell reads 55.4 deg at ff_hot and 62.2 deg at ss_hot.

With the kept cell the replica loop keeps 66.2 deg or more at the five corners and 66.6 deg or more at the eight crossings, and crosses between 1.32 MHz (ss_hot) and 2.94 MHz (ff_cold) (loop bench, schematic). The zero at 0.25 MHz is a fifth to a twelfth of those crossovers, not a third as the plan has it.
