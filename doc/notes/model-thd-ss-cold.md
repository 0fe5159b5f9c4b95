# Model: THD at ss_cold reads low

## What failed

The model bench at ss_cold (1.62 V, -40 C, half_n and half_p extracted) reads -45.35 dB of THD on the transistors at 8 mA and 10 kHz, and the first model read -57.02 dB, 11.67 dB low against the row's 3 dB. The model matches the transistors' DC transfer there: a sine run through the measured transfer curve gives -57.09 dB, and through the model's -57.13 dB. So the 12 dB are dynamic.

Comparing the transistors' waveform with the DC transfer (shifted by its 55 ns delay) shows where. In the row's run the error reaches 0.57 mA at the falling zero crossing and 0.13 mA at the rising one, and stays below 20 uA elsewhere. In a 4 mA, 20 kHz run the output stays between +30 and +70 uA for about 1 us at the falling crossing and then jumps to -0.73 mA, so the N half turns on late. The idle half is far deeper in cut-off than the class-AB law says: the copies of the output devices in the transfer run read 0.1 nA for the N half at +8 mA, where the law gives 1 uA, so its loop has a long way back to the crossover.

## Fix

Each half's gate is now a state that holds the log of the half's current and follows its target with the pole's time constant, but at most at a fitted rate (e-folds per second). The rates are fitted on a separate transistor run, 4 mA at 20 kHz, whose crossings are as steep as the row's, and the row's own 8 mA, 10 kHz run is then compared. This brought ss_cold to -4.29 dB and ff_cold from -3.46 to -2.53 dB. The other corners stay within 1.8 dB.

| Attempt (model bench, ss_cold) | thd_error_db |
|---|---|
| static law and one linear pole | -11.67 |
| each half's time constant growing as its current falls, tau (1 + rec / x) | -10.22 |
| gate as the log of the current with a fitted rate, fitted on 4 mA at 20 kHz (kept) | -4.29 |
| the same, fitted on 4 mA at 10 kHz | +5.92 |
| the same, fitted on 8 mA at 20 kHz, or on both runs | -8.45 |
| the same, fitted on 6 mA at 13.3 kHz | -4.24 |
| the same, with the idle half's current cut to the copies' floor | -11.47 |

The fitted rate depends on the run that it comes from, by amplitude and by frequency. The transistors' recovery depends on how deep the idle half's gate has gone, and that depends on how long it has been idle, which a single rate cannot follow. A gate whose depth grows with the idle time is the next step and is not built, so model_thd stays listed at ss_cold with -4.29 dB. The THD against amplitude record gives the model's error at 8 mA beside each corner's curve.
