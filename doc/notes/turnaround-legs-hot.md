# input_ab: the turnaround legs at 125 C and 1.62 V

Both turnarounds are low-voltage cascode mirrors whose cascode gate is the mirror gate shifted by a unit current through a resistor (review case C3). Two things went wrong at the hot corners, and both came from how the shift shares out the few hundred millivolts that the legs have.

## What failed
Each leg's output conductance at XN or XP reaches OUT ten times over, so the plan holds it to 0.05 uS over the rout window (0.5 uS at OUT). We measured it with a scratch deck of input_ab and the bias cell alone, XN and XP forced together from mid - 0.3 V to mid + 0.3 V in 5 mV steps with the legs at their quiescent current (schematic, every corner and crossing). The pmos leg read 0.151 uS at ss_hot, 0.141 at fs_hot, 0.089 at sf_hot and 0.086 at ff_hot_low, each at the top of the window, and the nmos leg 0.077 uS at fs_hot and 0.072 at ss_hot at the bottom.

The second failure is the pmos turnaround's ratio at fs_hot, which parted the halves' gains and took thd_8ma to -38.84 dB (see the note on thd_8ma at the fs_hot crossing). A second scratch deck drives XIN with a swept current and forces XN and XP to where OUT would be with the 50 ohm load. It read 4.97 % more out than in at 0.2 mA at fs_hot, and 2.5 % at ff_hot_low, ff_hot and ff_rc_high.

## Cause
At the top of the window at 1.62 V the pmos leg has 0.51 V for MPL and MPLC together. With the 0.3 V shift MPL took 0.378 V at ss_hot, which left MPLC 0.13 V, and near the edge of saturation at 125 C the leg's conductance doubles for every 50 mV less (0.036 uS at 0.234 V and 0.068 uS at 0.185 V of MPLC's VSD, fs_hot, with a 240/4 mirror). The nmos leg at the bottom of the window is the mirror image.

The ratio comes from the diode side. MPD and MPDC share the diode's VSG, which at fs_hot and quiescent is only 0.17 V. Below about 0.5 mA it is less than the shift plus what MPDC needs, so MPDC runs in triode and MPD sits below MPL's VSD: 0.291 against 0.350 V at 0.2 mA, 0.156 against 0.345 V at quiescent. Above that, the two cascodes' own DIBL still parts the mirror devices' VSD, by 32 mV at 0.5 mA, because MPDC sits at 0.34 V and MPLC at XN (0.69 V). The L = 2 mirror's DIBL turns each 10 mV into about 0.8 % of ratio at 125 C. At ss_cold the diode has 0.68 V of VSG at quiescent, MPDC stays saturated and the ratio is within 0.05 %.

## Fix
| Device | Before | Now |
|---|---|---|
| MPD, MPL | pfet_01v8_lvt 240/2 | 240/3 |
| MPDC, MPLC | 240/2 | 480/2 |
| RTP (pmos shift) | 64 um, 0.3 V at tt | 42 um |
| MNDC, MNLC | nfet_01v8_lvt 80/2 | 160/2 |
| RTN (nmos shift) | 64 um | 46 um |

The longer mirror devices have less DIBL and a larger VSG for the diode to share. The wider cascodes need less VSG, so MPDC keeps more of it, and they saturate with less VSD. The smaller shift gives the output cascode room at the top of the window. The cascode bypass caps XCBP and XCBN belong to the peaking fix (see the note on the input's peaking) and change no DC figure.

What we tried first, on the two scratch decks (fs_hot, pmos leg at XN and ratio at 0.2 mA): the shift alone down to 50 um gave 0.077 uS and 3.4 %; mirror 240/4 with the 50 um shift gave 0.071 uS and 1.3 %; 240/4 with cascodes of 960/2 and a 36 um shift gave 0.048 uS and 0.2 %, but the ac bench's bandwidth at ss_hot fell from 1.74 to 1.45 MHz, most of it through MPLC's drain on XN and the mirror's gate area on TN. Cascodes at L = 3 lowered the conductance a little more (0.048 uS with 480/3) and cost 0.1 MHz more bandwidth.

## Results
Leg conductance, largest over the window, input_ab alone (schematic):

| Corner | pmos leg at XN, before | now | nmos leg at XP, before | now |
|---|---|---|---|---|
| tt | 0.027 | 0.021 | 0.028 | 0.030 uS |
| ss_cold | 0.049 | 0.023 | 0.038 | 0.034 uS |
| ss_hot | 0.151 | 0.041 | 0.072 | 0.032 uS |
| ff_cold | 0.024 | 0.025 | 0.035 | 0.039 uS |
| ff_hot | 0.027 | 0.024 | 0.027 | 0.030 uS |
| sf_cold | 0.037 | 0.023 | 0.034 | 0.033 uS |
| sf_hot | 0.089 | 0.037 | 0.044 | 0.031 uS |
| fs_cold | 0.042 | 0.025 | 0.039 | 0.038 uS |
| fs_hot | 0.141 | 0.053 | 0.077 | 0.040 uS |
| ff_hot_low | 0.086 | 0.049 | 0.042 | 0.036 uS |
| ss_cold_high | 0.021 | 0.018 | 0.030 | 0.033 uS |
| ss_rc_low | 0.032 | 0.029 | 0.033 | 0.036 uS |
| ff_rc_high | 0.027 | 0.016 | 0.027 | 0.026 uS |

The pmos leg still reads 0.053 uS at fs_hot, 6 % over. The pmos ratio is now 1.2 % or less at fs_hot and 0.6 % or less at ff_hot, ff_hot_low and ff_rc_high, from 0.05 to 0.5 mA of turnaround current.

The benches on the core, half_n and half_p extracted and the rest schematic, before and after:

| Row | Before | Now | Where |
|---|---|---|---|
| thd_8ma | -43.42 dB | -44.42 dB | worst of the five corners (ff_hot before, ss_cold now), 1.62 V |
| thd_8ma at fs_hot | -38.84 dB | -42.13 dB | crossings configuration, 1.62 V |
| gain | 9.941 A/A | 9.916 A/A | ss_hot |
| gain_yield | 1 | 1 | 40 seeds at ss_cold and ss_hot |
| c3_turnaround_p_vds | 278.4 mV | 223.8 mV | ff_cold |
| c3_turnaround_n_vds | 282.3 mV | 224.6 mV | ff_cold |
| c6_xin_rest | 4.82 mV | 4.65 mV | ff_hot |
| c6_xin_rest_mismatch | 4.85 mV | 4.65 mV | ss_cold sample 2 |
| test_gain_dc at fs_hot | -2.42 % | -2.41 % | crossings configuration |
| bandwidth | 1.738 MHz | 1.637 MHz | ss_hot |
| peaking | 7.08 dB | 1.30 dB | ff_cold before, ff_hot now |
| pm_loop_a | 66.18 deg | 66.19 deg | ff_cold |
| pm_loop_b | 58.81 deg | 58.05 deg | ff_hot |
| iq | 277.3 uA | 277.0 uA | tt |
| thd_8ma_mismatch | -41.65 dB | -42.31 dB | ff_hot, 1.62 V, worst of 40 seeds |
| test_gain_mismatch | -1.703 % | -1.668 % | tt, worst of 40 seeds |
| rout, least over the window | 1002, 672, 3307, 1157 kohm | 970, 819, 2826, 1128 kohm | tt, ss_hot, ff_cold, ff_hot |
| rout at ss_cold | 22.43 kohm | 22.44 kohm | the P half's side, unchanged |
| model_gain_p, model_gain_n | 10.35, 10.23 A/A | 10.32, 10.05 A/A | ff_hot, 1.62 V |

The c3 rows keep 24 mV of their 200 mV limit at ff_cold, and 3 mV at the ss_rc_low crossing (202.9 mV), against 78 and 58 mV before. That is the price of the smaller shift. The shift is a unit current through a resistor, so it follows the resistor's corner and temperature: 0.214 V at tt, 0.184 V at ff_cold and 0.171 V at ss_rc_low, where c3 is least, but 0.227 V at fs_hot and 0.250 V at ss_hot, where the legs need the room (operating points of the ratio deck at quiescent). MPL's VSD sits 0.05 to 0.08 V above the shift, because the cascodes are less dense than the mirror. No single resistor meets both the legs' 0.05 uS at fs_hot and the earlier c3 margin. A shift current that scales inversely with the resistor would remove the resistor's corner from the shift.

## Later
The shifts now come from a current of VMID over a resistor of their own type, which takes the resistor's corner and temperature out of them. c3 is back above its floors at the five sign-off corners, and the pmos leg reads 0.048 uS at fs_hot (see the note on the turnaround VDS at ff_cold).
