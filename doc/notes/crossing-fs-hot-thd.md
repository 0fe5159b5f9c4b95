# ragexc: thd_8ma at the fs_hot crossing

## What failed
`make crossings` (half_n and half_p extracted, nominal devices) read thd_8ma -38.84 dB at fs_hot (fast nfet, slow pfet, 1.62 V, 125 C) against -40 dB, and thd_4ma -40.13 dB. Every other crossing met thd_8ma; the least of them was -41.56 dB at ff_rc_high (record in doc/crossings.md).

## Cause
The two halves' gains part at that corner. The transfer bench at fs_hot fits 9.730 A/A for the positive half (half_p sourcing) and 10.176 A/A for the negative half, a 4.5 % difference, where the sign-off corners keep the two within 2.1 % (ff_hot, 1.62 V: 9.82 and 10.03 at the ff_hot_low crossing). That difference is an h2 at every amplitude: -40.33 dBc at 8 mA and -41.04 dBc at 4 mA (thd bench, fs_hot). XP sits 19.1 mV below OUT at +8 mA (transfer bench, fs_hot), as at ff_hot, so the P follower's offset is not what changed. A copy of the transfer bench's deck from that run, with the drain currents of input_ab's turnaround devices saved (run by hand in a scratch folder, not kept), splits each half's incremental gain into its turnaround and its mirror. Output -5, -2.5 and -2 mA are the N half, +5 and +7 mA the P half:

| | -5 mA | -2.5 mA | -2 mA | +5 mA | +7 mA |
|---|---|---|---|---|---|
| pmos turnaround, dI(MPL)/dI(MPD), fs_hot | 1.025 | 1.046 | 1.049 | | |
| same, ff_hot_low | 1.013 | 1.023 | 1.025 | | |
| N half after the turnaround, dI(OUT)/dI(MPL), fs_hot | 9.94 | 10.00 | 10.02 | | |
| same, ff_hot_low | 9.93 | 10.00 | 10.02 | | |
| nmos turnaround, dI(MNL)/dI(MND), fs_hot | | | | 1.006 | 1.008 |
| P half after the turnaround, dI(OUT)/dI(MNL), fs_hot | | | | 9.68 | 9.28 |
| same, ff_hot_low | | | | 9.76 | 9.40 |

So two things part the halves at fs_hot: the pmos turnaround passes 2.5 to 4.9 % more than its input, twice what it does at ff_hot_low, and the P half's mirror compresses about 1 % more at +5 to +7 mA, where M12, a slow pfet at 125 C, is nearest triode. Why the pmos turnaround's ratio grows at this corner (its diode-side and output-side cascodes sit at different drain voltages, TN against XN) was not separated further.

## Status
Not mended. The case stands in signoff/pending (key crossings) with the crossings' rout figures, and the first thing to try is a pmos turnaround whose two cascodes see the same drain voltage.

## Later
The pmos turnaround's ratio was measured on input_ab alone, with XN and XP forced to follow the output into 50 ohm (see the note on the turnaround legs at 125 C). At fs_hot and low current the diode's VSG is less than the cascode gate's shift, so the diode-side cascode runs in triode and MPD sits up to 0.12 V below MPL's VSD, and the L = 2 mirror's DIBL turns that into ratio. Longer mirror devices, wider cascodes and a smaller shift bring the ratio to 1.1 % or less, and thd_8ma at fs_hot, 1.62 V reads -42.13 dB (thd bench, crossings configuration, half_n and half_p extracted). The P half's own compression near +8 mA is unchanged.
