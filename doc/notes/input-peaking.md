# input_ab: the closed-loop gain peaked near 12 MHz on the N half's side

## What failed
The new peaking bench (benches/peaking.sp: the core as in the ac bench, the input stepped from -0.8 to +0.8 mA in 0.1 mA steps with an ac sweep at each) read 7.08 dB of peaking at ff_cold, at -8.0 mA and 12.6 MHz, and 3.62 dB at tt (-7.0 mA, 10.6 MHz), against the project's 3 dB. ss_cold read 1.32 dB, ff_hot 1.24 dB and ss_hot 0.61 dB (half_n and half_p extracted, the rest schematic). XIN's own voltage peaked 6.9 dB at the same frequency, so it looked like a resonance at the input node.

## Cause
A scratch copy of the bench at ff_cold and -0.8 mA input printed the magnitude of every node of input_ab against frequency. The peak was largest inside the pmos turnaround: 22.9 dB on TN (the mirror gate) and 31.6 dB on VPT (the cascode gate) at 13.3 MHz, against 6.9 dB on XIN and 7.0 dB on the mirror gate FN of the N half. The translinear followers were not the cause: 20 pF from M1's and M3's gates to VMID left the peaking at 6.97 dB.

VPT is TN shifted by a unit current through 60 kohm, and the node carries the gates of both 240/2 cascodes. Above a few hundred kHz it no longer follows TN. At 0.8 mA the diode-side mirror device MPD runs near its saturation edge, so its current depends on its VSD and so on VPT, and the lagging VPT closes a local loop through MPDC that rings. XIN peaks because M2's drain is TN.

An ideal capacitor across the shift resistor (TN to VPT) took the peak at ff_cold and -8 mA to 0.29 dB with 1 pF, 0.12 dB with 2 pF and 0.02 dB with 10 pF, with the -3 dB point unchanged at 18.8 MHz.

## Fix
XCBP from VPT to TN and XCBN from VNT to TP, cap_mim_m3_1 32 x 32 um (about 2 pF each), bottom plate on the cascode gate. The nmos side did not ring, but it has the same structure, and its node TP peaked 9.6 dB at the same point.

## Result
Peaking bench, half_n and half_p extracted, the rest schematic, with the final input_ab (the bypass caps and the turnaround sizes of the note on the turnaround legs at 125 C):

| Corner | Before | Now | ac bench bandwidth, before | now |
|---|---|---|---|---|
| tt | 3.62 dB at -7.0 mA, 10.6 MHz | 0.83 dB at +2.0 mA, 4.0 MHz | 2.218 | 2.073 MHz |
| ss_cold | 1.32 dB at -6.0 mA, 11.9 MHz | 0.52 dB at +2.0 mA, 4.0 MHz | 1.870 | 1.770 MHz |
| ss_hot | 0.61 dB at +2.0 mA, 3.0 MHz | 0.65 dB at +2.0 mA, 3.0 MHz | 1.738 | 1.637 MHz |
| ff_cold | 7.08 dB at -8.0 mA, 12.6 MHz | 0.99 dB at +2.0 mA, 5.0 MHz | 2.894 | 2.690 MHz |
| ff_hot | 1.24 dB at +2.0 mA, 3.8 MHz | 1.30 dB at +2.0 mA, 3.8 MHz | 2.615 | 2.401 MHz |

At the crossings it reads 0.83 dB at fs_hot, 0.87 dB at sf_hot, 1.13 dB at ff_hot_low and 1.00 dB at ss_rc_low. What is left is a rise of about 1 dB near +2 mA and 3 to 5 MHz on the P half's side, which was there before and which the bypass caps do not touch. The caps alone, on the old turnaround sizes, left the ac bench's bandwidth at 1.739 MHz at ss_hot; the bandwidth lost in the table comes from the turnaround sizes.
