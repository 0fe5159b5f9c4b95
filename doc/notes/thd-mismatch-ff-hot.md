# ragexc: thd_8ma over mismatch at ff_hot, 1.62 V

## What failed
The project's row thd_8ma_mismatch asks every one of 40 fixed-seed mismatch runs of the thd bench at ff_hot and 1.62 V for -40 dB or less at 8 mA peak. On the first drawn core (P follower MB2 and its replica LS_P at 180/1.5, turnarounds in input_ab at L = 1) 10 of the 40 runs read above -40 dB, the worst -39.30 dB (sample 13), against -41.23 dB without mismatch (thd bench, ff_hot, 1.62 V, half_n and half_p extracted).

## Cause
The second harmonic dominates, and the margin was short in the nominal circuit before mismatch spread it. Two parts set the nominal h2:

- MB2's DIBL. MB2's VSD grows with OUT while LS_P's does not, so XP settles below OUT at the positive peak and the P half loses gain there (see the note on the sense follower's size in half_p).
- The two turnarounds of input_ab. The pmos turnaround passed about 2 % more of the input into XN than the nmos one passed into XP (see the note on THD at ff_hot and the turnaround gain), because its diode and output sides sit at different drain voltages and the L = 1 devices' threshold moves with it.

The spread over the 40 seeds stayed near 1.3 dB (standard deviation) whatever we changed. With the same seeds on the schematic it read 1.31 dB with the first change below, 1.32 dB with the N follower and its replica at four times their area, 1.30 dB with the turnarounds at four times their area, and 1.30 dB with the translinear pair at four times its area as well (thd bench, ff_hot, 1.62 V, schematic). So none of those devices sets the spread. We did not vary the output mirrors M13:M14 and M11:M12, whose units the drawn arrays fix; they are what is left. The fix therefore raises the nominal margin.

## Attempts
Figures from the thd bench at ff_hot and 1.62 V: the run without mismatch, and the 40 seeds of the row.

| Attempt | Change | Netlist | thd_8ma | Worst of 40 | Above -40 dB |
|---|---|---|---|---|---|
| before | MB2, LS_P 180/1.5; turnarounds L = 1 | extracted | -41.23 dB | -39.30 dB | 10 |
| 1 | MB2 and LS_P 240/2 | extracted | -42.60 dB | -39.80 dB | 2 |
| 1 | same | schematic | -42.73 dB | -40.11 dB | 0 |
| 2 | as 1, with MA2 and LS_N 120/1 (from 60/0.5) | schematic | -42.58 dB | -39.96 dB | 1 |
| 3 | as 1, with both turnarounds at L = 2, same W/L | schematic | -43.69 dB | -41.05 dB | 0 |
| 3 | same | extracted | -43.56 dB | -40.85 dB | 0 |

Attempt 2 was not kept. Two variants of attempt 3 on the schematic showed that the pmos turnaround carries the gain: the nmos turnaround alone at L = 2 read -42.52 dB and -39.94 dB worst (1 of 40 above), and the pmos turnaround at L = 1.5 with the nmos one at L = 2 read -43.15 dB and -40.55 dB worst.

Attempt 3 cost rout at tt. The pmos turnaround's output conductance at XN reaches OUT ten times over, and at the top of the rout window it had been cancelling part of the N shifter feed's conductance, which rises there as the feed nears triode (see the note on rout at ss_cold, N half). With L = 2 that term shrank and the feed's showed: rout read 460 kohm at tt and 506 kohm at ss_hot, both at mid + 0.3 V (rout bench, extracted), against 794 and 553 kohm before. Doubling the feed's width (the feed, its diode and the two copies into DN from 64/4 to 128/4, so that MA2 keeps LS_N's current) lowers its conductance at the same 0.17 V of VSD, and took those ends to 1002 and 1730 kohm (rout bench, tt and ss_hot, extracted). With 32 um fingers the copies broke the kit's latch-up rule (see the note on the feed copies and the latch-up rule), so they are drawn as eight 16 um fingers each, and half_n widened from 132.2 to 191.7 um (Magic's log of `make layout`).

The 240/2 follower left loop B 52.97 deg at ff_hot on the drawn core; the Miller cap XCM went from 18 x 18 to 22 x 22 um, which keeps 58.81 deg there (loop bench, ff_hot, extracted).

## Fix
MB2 and LS_P 240/2, both turnarounds of input_ab at L = 2 (pfet_01v8_lvt 240/2, nfet_01v8_lvt 80/2), half_n's feed and its copies 128/4, and XCM 22 x 22 um. With them the row reads -41.65 dB worst, all 40 seeds met, and the run without mismatch -43.42 dB (thd bench, ff_hot, 1.62 V, extracted, whole run of `signoff run signoff/ragexc.toml`). Loop B keeps 58.81 deg at ff_hot and rout 672 kohm at ss_hot, its least outside ss_cold (loop and rout benches, same run).
