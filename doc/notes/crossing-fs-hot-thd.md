# ragexc: thd_8ma at the fs_hot crossing

## What failed
`make crossings` (half_n and half_p extracted, nominal devices) read thd_8ma -38.84 dB at fs_hot (fast nfet, slow pfet, 1.62 V, 125 C) against -40 dB, and thd_4ma -40.13 dB. Every other crossing met thd_8ma; the least of them was -41.56 dB at ff_rc_high (record in doc/crossings.md).

## Cause
The two halves' gains part at that corner. The transfer bench at fs_hot fits 9.730 A/A for the positive half (half_p sourcing) and 10.176 A/A for the negative half, a 4.5 % difference, where the sign-off corners keep the two within 2.1 % (ff_hot, 1.62 V: 9.82 and 10.03 at the ff_hot_low crossing). That difference is an h2 at every amplitude: -40.33 dBc at 8 mA and -41.04 dBc at 4 mA (thd bench, fs_hot). XP sits 19.1 mV below OUT at +8 mA (transfer bench, fs_hot), as at ff_hot, so the P follower's offset is not what changed. Which of the gain's factors parts (the two turnarounds of input_ab, whose devices are of opposite type and move apart at a skewed corner, or the two output mirrors) was not measured.

## Status
Not mended. The case stands in signoff/pending (key crossings) with the crossings' rout figures, and the first thing to measure is the turnarounds' ratio at fs_hot, as the note on THD at ff_hot and the turnaround gain did at ff_hot.
