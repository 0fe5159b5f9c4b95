# ragexc: THD at ff_hot follows the gain difference of the two turnarounds

## What failed
When the N half's shifter and follower moved to low density (an attempt on rout at ss_cold that was not kept), thd_8ma at ff_hot and 1.62 V read -40.46 dB against -41.36 dB before (thd bench, ff_hot, 1.62 V, schematic). The limit is -40 dB, so the row is still met, but with 0.46 dB left before extraction. The second harmonic dominates at -41.49 dBc, with h3 at -48.43 dBc.

## Cause
We added the turnaround leg currents and the mirror device currents to a copy of the transfer bench and ran it at ff_hot and 1.62 V (schematic). The table gives the incremental ratios.

| | -8 mA | -5 mA | -2 mA | +2 mA | +5 mA | +8 mA |
|---|---|---|---|---|---|---|
| input_ab leg into XN or XP, per unit of input | 1.017 | 1.020 | 1.022 | 1.000 | 1.009 | 1.008 |
| half_n mirror, 10 dI(M14)/dI(M13), first cut | 9.27 | 9.91 | 9.98 | | | |
| half_n mirror, now | 9.64 | 9.96 | 9.99 | | | |
| stage gain, now | 9.80 | 10.15 | 10.25 | 9.99 | 9.79 | 9.17 |

The pfet turnaround in input_ab passes about 2 % more of the input into XN than the nfet turnaround passes into XP, so the negative half-wave runs near 10.2 A/A and the positive one near 10.0. That difference is the h2. In the first cut XN sat 21 mV above OUT at -8 mA and M13:M14 lost 7 % there, which took part of the difference out at the negative peak. The new shifter holds XN 8.9 mV above OUT at that point, so more of the turnarounds' difference reaches the output. As a check, making M13 2 % wider in a copy of the cell (an experiment only) gave -44.15 dB at ff_hot and 1.62 V (thd bench, schematic).

## Fix
None in half_n, which keeps its first-cut follower. Trimming M13:M14 against input_ab's turnarounds would not hold over the corners, since the two halves' gains agree within 0.03 at ss_cold (transfer bench, ss_cold, schematic). The difference has to be removed in input_ab.

## Later
Both turnarounds went to L = 2 at the same W/L (pfet_01v8_lvt 240/2, nfet_01v8_lvt 80/2), which brings their gains closer: thd_8ma at ff_hot, 1.62 V read -43.69 dB against -42.73 dB with L = 1 (thd bench, schematic, with the 240/2 P follower). The pmos turnaround carries the gain; the nmos one alone at L = 2 read -42.52 dB. See the note on thd_8ma over mismatch, which also gives the cost in rout and its fix in half_n's feed.
