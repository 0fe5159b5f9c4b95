# input_ab: XIN swung near VDD and the park switch leaked at ff_hot

## What failed
The thd bench at ff_hot with 1.62 V (schematic) gave -35.0 dB at 8 mA peak against -40 dB.

## Cause
With the first translinear devices M1 to M4 (narrow, high current density) XIN had to swing to about 1.55 V at the positive peak (read from the waveforms of the same thd run). There the off park switch (pfet_01v8_lvt, gate at VDD) had little reverse gate drive and leaked about 21 uA at 125 C with fast transistors, a 2.6 % error of the 0.8 mA input peak that appeared only at one peak.

## Fix
M1 and M2 are nfet_01v8_lvt W = 64 L = 1 and M3 and M4 pfet_01v8_lvt W = 240 L = 1, so the same input current needs far less swing at XIN. The thd bench at ff_hot, 1.62 V (schematic) then gave -43.0 dB at 8 mA.
