# input_ab: turnaround VDS at ff_cold after the smaller cascode gate shifts

Each turnaround's cascode gate is its mirror gate shifted by a current through a resistor, so the output device MPL (or MNL) sits at the shift plus the difference between the diode's and the output cascode's gate voltages. This note covers what the smaller shifts of the note on the turnaround legs at 125 C cost in review case C3, and how the shift current was changed to give it back.

## What failed
After the turnaround legs were held near 0.05 uS at 125 C, c3_turnaround_p_vds read 223.8 mV and c3_turnaround_n_vds 224.6 mV at ff_cold (transfer bench, ff_cold, schematic), against 278.4 and 282.2 mV before. Both rows are still met against 200 mV, but they lost more than a third of their margin, so the project's floors for them are 252 mV (p) and 255 mV (n). The ss_rc_low crossing read 202.6 mV (p).

## Cause
Operating points at the least point of the transfer sweep, ff_cold, schematic: +0.8 mA input for the pmos leg (MPL idling at 0.2 uA) and -0.8 mA for the nmos leg (MNL at 0.13 uA).

| | before | after |
|---|---|---|
| pmos shift, TN - VPT | 277.9 mV | 183.9 mV |
| VSG of MPD, VSG of MPLC | 341.9, 341.4 mV | 350.4, 310.5 mV |
| VSD of MPL | 278.4 mV | 223.8 mV |
| nmos shift, VNT - TP | 281.9 mV | 204.2 mV |
| VGS of MND, VGS of MNLC | 333.8, 333.5 mV | 335.5, 315.1 mV |
| VDS of MNL | 282.2 mV | 224.6 mV |

The wider cascodes gave back 40 mV (p) and 20 mV (n), but the shifts lost 94 and 78 mV. A shift made from a fixed unit current follows its resistor: at ff_cold the resistor is at its low corner and -40 C and the pmos shift was 0.86 of its tt value (183.8 against 214.1 mV at quiescent), while at ss_hot it was 250.0 mV. A smaller resistor that holds the legs at 125 C therefore costs C3 at the cold corners, and ss_cold (257.3 mV, p) left no room to trade.

## Fix
The shifts now come from a shift current of (VDD - VMID)/RREF, with RREF of the shifts' own resistor type, so each shift is VMID times a ratio of resistors. It no longer follows the resistor's corner or temperature, and it grows with the supply, where the legs have room. A pfet pair (MVC and MVA in one n-well on VMID) puts RREF's lower end near VMID. MVC runs at about 1/20 of MVA's current density, so MVA's source sits above VMID by the pair's VSG difference, which grows with temperature. The shifts then fall by 3 to 4 % from -40 to 125 C (0.224 V at ss_cold, 0.216 V at ss_hot for the pmos shift), the direction that both C3 and the legs at 125 C want. The current is copied to the four ends of RTP and RTN by cascoded masters (the nmos one on the units' VBNC, the pmos one self-biased through RV like the bias tree's master), so the current into TN and the one out of VPT match.

The shift current first met the C3 floors but took thd_4ma at ss_cold from -50.28 to -50.13 dB. The unit sources and sinks it replaced had happened to leave about 60 nA more in the pmos leg's diode than its input (62 nA at ss_cold, +0.4 mA input), and the new copies matched to 34 nA, so the idle leg sat further into cutoff and left it more slowly at each crossover (thd bench, ss_cold, 1.62 V, schematic; the static transfer curves of the two matched within 0.2 uA). Each side now has a designed keep-alive: MVN1 sinks 17/16 of what MVP1 sources, and MVP2 sources 17/16 of what MVN2 sinks, so each diode carries 0.2 to 0.3 uA more than its input (the idle legs read 0.25 and 0.22 uA at ss_cold, +-0.8 mA input). The shift is the larger of the two currents times the resistor, so RTP and RTN were shortened to 54 and 59.5 um, RTP a little further to bring the pmos leg at ff_hot_low back to 0.049 uS.

| Device | Before | Now |
|---|---|---|
| RTP, RTN | 42, 46 um, one unit each | 54, 59.5 um, shift current |
| shift current | unit sources and sinks (MTP1, MTN1, MTP2, MTN2 with cascodes) | MVG, MVC, MVA, RREF 176 um, masters MVN and MVM with RV 44 um, copies MVP1, MVN1, MVP2, MVN2 with cascodes |

## Results
Transfer bench, schematic:

| Corner | c3 p, before | now | c3 n, before | now |
|---|---|---|---|---|
| tt | 258.3 | 289.9 mV | 260.1 | 293.9 mV |
| ss_cold | 257.3 | 258.6 mV | 266.9 | 263.8 mV |
| ss_hot | 303.1 | 270.4 mV | 304.5 | 268.3 mV |
| ff_cold | 223.8 | 318.7 mV | 224.5 | 324.7 mV |
| ff_hot | 266.8 | 331.2 mV | 262.7 | 332.0 mV |

At the crossings the same operating points read 255.3 mV (p) at ss_rc_low, against 202.6 mV before, and 255.6 mV at sf_cold, against 235.4 mV (input_ab in the transfer bench's deck, run by hand, schematic). The legs' conductance was measured as in the note on the turnaround legs at 125 C, largest over the rout window (input_ab and the bias cell alone, XN and XP forced together from mid - 0.3 V to mid + 0.3 V in 5 mV steps, legs at quiescent, schematic):

| Corner | pmos leg at XN, before | now | nmos leg at XP, before | now |
|---|---|---|---|---|
| tt | 0.021 | 0.019 uS | 0.030 | 0.030 uS |
| ss_cold | 0.023 | 0.023 uS | 0.034 | 0.034 uS |
| ss_hot | 0.041 | 0.036 uS | 0.032 | 0.030 uS |
| ff_cold | 0.025 | 0.016 uS | 0.039 | 0.037 uS |
| ff_hot | 0.024 | 0.018 uS | 0.030 | 0.028 uS |
| sf_cold | 0.023 | 0.023 uS | 0.033 | 0.034 uS |
| sf_hot | 0.037 | 0.036 uS | 0.031 | 0.030 uS |
| fs_cold | 0.025 | 0.025 uS | 0.038 | 0.039 uS |
| fs_hot | 0.053 | 0.048 uS | 0.040 | 0.039 uS |
| ff_hot_low | 0.049 | 0.049 uS | 0.036 | 0.036 uS |
| ss_cold_high | 0.018 | 0.016 uS | 0.033 | 0.033 uS |
| ss_rc_low | 0.029 | 0.024 uS | 0.036 | 0.036 uS |
| ff_rc_high | 0.016 | 0.016 uS | 0.026 | 0.026 uS |

The other rows, same benches before and after, schematic:

| Row | Before | Now | Where |
|---|---|---|---|
| thd_8ma | -45.41 dB | -47.52 dB | ss_cold, the worst corner, 1.62 V |
| thd_4ma | -50.28 dB | -51.46 dB | ss_cold, the worst corner, 1.62 V |
| gain | 9.983 A/A (ss_hot) | 9.988 A/A (ss_cold) | the worst corner of each |
| test_gain_dc | -0.716 % | -0.713 % | ff_hot, the worst corner |
| rout | 1130.1 kohm | 1122.3 kohm | ss_hot, the worst corner |
| peaking | 0.71 dB | 0.67 dB | ff_cold, the worst corner |
| bandwidth | 1.762 MHz | 1.771 MHz | ss_hot |
| iq | 282.4 uA | 292.2 uA | tt, idle bench |
| pm_loop_a, pm_loop_b | 66.27, 66.30 deg | 66.17, 66.29 deg | ff_hot, loop bench |
| pm_loop_a, pm_loop_b | 72.94, 64.20 deg | 72.72, 64.20 deg | ss_cold, loop bench |
| thd_8ma_mismatch | -48.35 dB | -49.82 dB | ff_hot, 1.62 V, worst of 40 seeds |
| test_gain_mismatch | -1.548 % | -1.460 % | tt, worst of 40 seeds |
| pmos ratio, dI(MPL)/dI(MPD) - 1 from 0.05 to 0.5 mA | 0.72 to 1.14 % | 0.68 to 1.13 % | fs_hot, input_ab alone |

The quiescent current grows by the two extra copies of the shift current and by the keep-alives that reach OUT's branches. The copies are larger than the units they replace (64 or 68 um2 against 4 and 2 um2), so the random part of each diode's extra current should be smaller than before. Both mismatch rows above moved the right way. With the new cell, the transfer bench's 40 seeds give gain_yield 1 at ss_cold and ss_hot and c6_xin_rest_mismatch 4.63 mV at worst (ss_cold, sample 2, schematic); those two were not rerun on the old cell.
