# half_n: THD at ff_hot and fs_hot once the N half is accurate

## What failed
With the replica loop in half_n and half_p and input_ab as before, thd_8ma at 1.62 V read -41.87 dB at ff_hot against -43.54 dB with the diode replica, -37.76 dB at fs_hot against -38.89 dB, and -40.12 dB at ff_rc_high against -41.71 dB (thd bench, schematic). The second harmonic rose and the third fell: at ff_hot h2 went from -46.59 to -42.68 dBc and h3 from -47.83 to -51.90 dBc.

## Cause
The two halves' gains part, and the N half no longer hides it. Incremental ratios along the transfer at ff_hot and 1.62 V (transfer circuit with the device currents, schematic):

| Input | -7 mA | -5 mA | -3 mA | +3 mA | +5 mA | +7 mA |
|---|---|---|---|---|---|---|
| M14 over M13 | 9.995 | 9.998 | 9.999 | | | |
| M12 over M11 | | | | 9.983 | 9.942 | 9.839 |
| input_ab leg into XN or XP, per unit of input | 1.015 | 1.016 | 1.017 | 1.005 | 1.005 | 1.006 |

The N mirror now holds its ratio to 0.05 % over its whole side, because XN stays within 1.2 mV of OUT. The pfet turnaround in input_ab still passes 1.5 to 1.7 % more than its input, and the P half compresses by 1.6 % towards +7 mA, where the old P diode replica leaves XP 15 mV below OUT. The old N replica left XN 18 mV above OUT at -7.5 mA, which pulled the N half's gain down at its own peak (10.005 against 10.095 now) and so matched the P half's compression by chance. At fs_hot the pfet turnaround passes 2.4 to 3.2 % more than its input, which is the case of the review of the second cut.

## Fix
None in half_n: its mirror is as accurate as it should be, and detuning it to mirror the P half's compression would make the half worse. The new P half's replica loop should remove the P half's compression, and input_ab's pfet turnaround has to come to the nfet one's gain. thd_8ma is still met at every corner (worst -41.87 dB at ff_hot), but it misses the floor of -42.3 dB set for this work, and fs_hot was already out before.
