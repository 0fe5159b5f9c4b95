# Model: THD at 8 mA after the replica loops

## What failed

With the level shifts as replica loops, the model bench (1.62 V, schematic) read the model's THD 6.13 dB below the transistors' at tt, 10.26 dB at ss_hot and 5.06 dB at ff_hot, against +-3 dB. ss_cold (-1.60 dB) and ff_cold (-2.09 dB) still held. The transistors' THD itself had improved (-56.6 dB at tt, -53.5 dB at ss_hot).

## Cause

At ss_hot the error of the transistors' output against its fitted sine swings by +-25 uA around the P half's peak, and the model's by less than 8 uA. Reading M11 and one unit of M12 in the thd bench's circuit (ss_hot, 1.62 V, schematic) shows where it comes from: ten times one output unit less the input unit goes from -34 uA just before the peak to +27 uA just after it. XP - OUT moves from -3.4 mV to +3.1 mV over the same time, and between 2 and 7 mA it is -4.6 mV on the way up and +3.9 mV on the way down at the same current. So the input drain lags OUT in proportion to dV(OUT)/dt, about 0.3 us worth, which is the replica loop's tracking at its crossover of roughly 0.5 MHz. The old level shift was a diode with no loop and had no such lag. The lag only turns into current where the output device is near the edge of saturation: per volt of XP - OUT the output unit moves by 0.10 /V at 0.71 V across it, 0.49 /V at 0.54 V and 1.35 /V at 0.43 V, an e-fold every 0.11 V. The N half shows the same at a quarter of the size.

## Fix

Each half's current in the model is multiplied by 1 -+ track * exp((v_edge - VDS) / edge_width) * dV(OUT)/dt, VDS being the output device's own and v_edge 0.41 V. track_p, track_n and edge_width are fitted on a transistor run of its own, 8 mA at 20 kHz, on the harmonics' part of the error away from the crossings. The row's 8 mA, 10 kHz run stays out of every fit.

## Attempts

| Attempt (model bench, 1.62 V, schematic) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| before (no tracking term) | -6.13 | -1.60 | -10.26 | -2.09 | -5.06 |
| 1, tracking term (kept) | -4.75 | -1.63 | -1.31 | -2.10 | -0.81 |
| 2, as 1 with the 8 mA, 20 kHz run also in the recovery's fit | -6.58 | -5.49 | -1.25 | -7.50 | -0.64 |
| 3, as 1 with an idle cut-off of each half fitted from the output devices' copies | -3.16 | -1.37 | -1.31 | -1.78 | -0.81 |

Figures are thd_error_db in dB. What is left at tt is the crossings. The N half turns on about 0.4 us late at the falling crossing with a 156 uA spike against the model's 64 uA. The transfer bench's copies show why: the idle half falls far below the class-AB law once the other half carries more than a few tens of microamps (0.24 uA against the law's 10 uA at +0.1 mA of input at tt), so its loop has further to come back. Attempt 3 put that cut-off into the law, but the law's fit then traded it against the gains, and model_gain_p and model_gain_n read 10.67 and 11.43 A/A at tt, with model_residual at 9.9 uA at ss_cold. It was not kept. The cut-off belongs with the model's behaviour against amplitude, which is open work.
