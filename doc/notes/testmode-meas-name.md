# testmode bench: a measure name that holds a keyword

## What failed
A testmode run stopped with a measure error although the waveform held the event.

## Cause
The measure's vector name contained the word `at`, which ngspice's meas parser takes as a keyword when it reads the line, so the line was parsed as a different measure.

## Fix
The measures are named without keywords (reading_s, reading_r, phase_r_start).
