# Model: THD at ss_cold reads low

## What failed

The model bench at ss_cold (1.62 V, -40 C, half_n and half_p extracted) reads -45.35 dB of THD on the transistors at 8 mA and 10 kHz, and the first model read -57.02 dB, 11.67 dB low against the row's 3 dB. The model matches the transistors' DC transfer there: a sine run through the measured transfer curve gives -57.09 dB, and through the model's -57.13 dB. So the 12 dB are dynamic.

Comparing the transistors' waveform with the DC transfer (shifted by its 55 ns delay) shows where. In the row's run the error reaches 0.57 mA at the falling zero crossing and 0.13 mA at the rising one, and stays below 20 uA elsewhere. In a 4 mA, 20 kHz run the output stays between +30 and +70 uA for about 1 us at the falling crossing and then jumps to -0.73 mA, so the N half turns on late. The idle half is far deeper in cut-off than the class-AB law says: the copies of the output devices in the transfer run read 0.1 nA for the N half at +8 mA, where the law gives 1 uA, so its loop has a long way back to the crossover.

## Fix

Each half's gate is now a state that holds the log of the half's current and follows its target with the pole's time constant, but no faster than a fitted rate (e-folds per second), with one rate for rising and one for falling. A slow fall leaves the idle half lingering after its peak, and how far its gate has gone by the next crossing then depends on how long it has been idle, which sets how late it comes back. The four rates are fitted on two transistor runs at 4 mA, one at 20 kHz, whose crossings are as steep as the row's, and one at 10 kHz, which idles as long. The row's own 8 mA, 10 kHz run stays out of the fit and is then compared.

| Attempt (model bench, ss_cold) | thd_error_db |
|---|---|
| static law and one linear pole | -11.67 |
| each half's time constant growing as its current falls, tau (1 + rec / x) | -10.22 |
| gate as the log of the current with one fitted rate, fitted on 4 mA at 20 kHz | -4.29 |
| the same, fitted on 4 mA at 10 kHz | +5.92 |
| the same, fitted on 8 mA at 20 kHz, or on that run and 4 mA at 10 kHz | -8.45 |
| the same, fitted on 6 mA at 13.3 kHz | -4.24 |
| the same, with the idle half's current cut to the copies' floor | -11.47 |
| rising and falling rates apart, fitted on 4 mA at 20 kHz and at 10 kHz (kept) | -1.26 |

The single rate depended on the run that it came from, by amplitude and by frequency, which is what showed that the idle time matters. With the two rates the model bench reads -0.77 dB at tt, -1.26 at ss_cold, -1.75 at ss_hot, -0.87 at ff_cold and -0.37 at ff_hot (model bench, 1.62 V, half_n and half_p extracted).
