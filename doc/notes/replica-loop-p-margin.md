# half_p: phase margin and gain of the replica loop

The P half's level shift is a loop. The replica LS_P is the same device as the follower MB2 (forty fingers of pfet_01v8_lvt 60/0.35 each) at the same current, and its drain sits in a copy of MB2's fold: two copies of DP's sinks, a copy of MB1 on VGB and a copy of FP's unit. The copy of FP, fp_replica, is loaded by a res_high_po to a reference (a copy of MB1's gate bias), and a second stage drives LO from it. LO and LG are one net in the top, the gates of MB2 and LS_P. If G_P is too high, LS_P carries less, MB1's copy takes more of the two sinks, fp_replica falls and the stage pulls G_P down. The loop holds LS_P at the fold's unit, and so MB2 and LS_P run at the same VSG and VSD, which puts XP on OUT.

We wanted the gate to be the loop's only slow node, with fp_replica held at a resistance of its own, as the plan's review asked.

## What failed
The first build used a current-mirror OTA as the second stage: an nfet_01v8_lvt pair of 10/1 on one unit, pfet diodes of five 2/4 fingers into a 2/4 output and a 2/4 transfer device, an nfet mirror of 2/4, and 84 um of res_high_po (about 90 kohm) on fp_replica. The follower pair was 1600/0.35 with no cap on the gate. The loop bench read 20.3 deg for the replica loop at +4 mA, ss_cold, with the crossover at 7.9 MHz, and 30.7, 37.1, 29.0 and 43.2 deg at tt, ss_hot, ff_cold and ff_hot (loop bench, schematic).

## Cause
We drove the loop bench's probe on the replica loop in a scratch copy of the deck and took the ratio of each node's voltage to G_P (+2 mA, ss_cold, schematic). At 5 MHz the lags beyond each stage's own inversion were:

| Node | Lag at 5 MHz |
|---|---|
| dp_replica (MB1's copy as a common gate) | 13 deg |
| fp_replica (fold load and its node capacitance) | 9 deg |
| sb, the pfet diode that feeds the output | 12 deg |
| sx, the nfet node of the transfer mirror | 27 deg |

The L = 4 mirrors put their poles at 10 to 25 MHz, and with only the follower pair's gates on G_P (about 2.4 pF) the loop crossed near 8 MHz, on top of them.

A second failure showed once the margin was fixed. With 1/4 pfet mirrors the DC loop gain at +8 mA fell to 44 dB at ss_hot and 38 dB at ff_hot (loop bench's probe in the scratch deck, 10 Hz, schematic). The output pfet carried 0.53 uA in a quarter of a square and ran in strong inversion (VDsat 0.32 V at ss_hot), so with G_P 0.34 V below VDD it had left saturation.

## Fix
- Pfet mirrors at L = 2 and low density: eight 4/2 fingers per diode, one 4/2 into LO and one into the transfer mirror (1:8). At 0.5 uA and ff_hot a 4/2 device needs 25 mV more gate at 0.13 V of VSD than at 1 V, against 164 mV for 1/4 (device alone, schematic), and the stage runs it at 0.31 uA.
- nfet transfer mirror 1/4, pair 2/1, so the fold node and the mirror node carry less capacitance.
- MB1 and its copy 8/1, so dp_replica and DP are held harder.
- fp_replica loaded by 200 um of res_high_po (200 kohm at tt), for gain in the fold rather than in the stage.
- The follower pair at 2400/0.35, and 50 x 50 um of cap_mim_m3_1 from G_P to OUT. The gate then carries about 9 pF, the dominant pole.

| Corner | Worst margin | At | Crossover, all points | DC loop gain at quiescent |
|---|---|---|---|---|
| tt | 68.5 deg | +8 mA | 1.97 to 2.14 MHz | 67.3 dB |
| ss_cold | 64.2 deg | +7 mA | 1.92 to 2.84 MHz | 68.6 dB |
| ss_hot | 70.9 deg | +6 mA | 1.34 to 1.49 MHz | 66.1 dB |
| ff_cold | 66.9 deg | +8 mA | 2.60 to 2.83 MHz | 67.9 dB |
| ff_hot | 72.0 deg | +8 mA | 1.44 to 1.51 MHz | 64.9 dB |

Margins and crossovers are from the loop bench (schematic), over all 21 points; no point was left out for a gate near its rail. The DC loop gain is from the same probe at 10 Hz in the scratch deck. At +8 mA it falls to 57.2 dB at ss_hot and 54.4 dB at ff_hot. Part of that is the stage near VDD, and part is OUT: at +8 mA M11 is close to triode, so G_P moves XP, M12 and, through the 50 ohm load, OUT, which degenerates the replica.

Over the rout window at ss_cold the stage's input moves 7.3 mV while G_P moves 0.63 V, and MB2's current against LS_P's goes from +0.68 % to -0.09 % (rout bench deck with the device currents saved, schematic). The stage's gain over the window times the fold resistance times I_b reads 92 V at ss_cold, 103 V at tt, 111 V at ss_hot, 91 V at ff_cold and 91 V at ff_hot, against the 60 V that 1 % needs.
