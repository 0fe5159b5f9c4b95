# half_p: the sense follower's size sets both loop B's margin and the THD at ff_hot

## What failed
With MB2 and LS_P at W/L = 240/2 and the compensation caps enlarged for ss_cold, loop B kept only 42 to 47 deg at +1 to +5 mA at tt, ff_cold and ff_hot (loop bench, schematic). Shrinking both devices to 120/1 brought loop B to 63 deg or more at tt, ss_cold and ff_hot (loop bench, schematic), but the thd bench at ff_hot, 1.62 V then read -39.3 dB at 8 mA (h2 -41.2 dBc), against -42.8 dB with 240/2 (thd bench, ff_hot, 1.62 V, schematic).

## Cause
MB2 is a source follower at one unit of current and runs near weak inversion, so its gate capacitance on XP sets a pole near its own transit frequency, which falls as 1/L squared at fixed W/L. At L = 2 um that pole sat near loop B's crossover. A shorter device moves the pole up but its threshold shifts more with VDS (DIBL). MB2 sees XP - DP, about 1 V at the positive peak, while its replica LS_P sees only its own VSG, so XP settles below OUT by about 18 mV at +8 mA (transfer bench, tt, schematic). With M12 near triode at 1.62 V and 125 C, M11 then runs at a larger VSD than M12 and the positive half-wave loses gain, which is the h2 that was read.

Doubling the current of MB2 and LS_P at 240/2 left loop B at 46 to 50 deg (loop bench at tt, ff_cold and ff_hot, schematic).

## Fix
MB2 and LS_P are 180/1.5: loop B keeps at least 51.9 deg (loop bench, worst at ff_hot) and the thd bench at ff_hot, 1.62 V reads -41.4 dB, both on the schematic in the CI run of the README. Both are close to their limits on the schematic. The cure of the cause is a replica whose drain sits where MB2's does: LS_P folded into its own common-gate device biased like MB1, so that the two devices see the same VDS and the offset cancels whatever L is used. It is not built; it is the first thing to try if the extracted core takes away the THD or loop-B margin.

## Later, on the drawn core
The drawn core gave loop B a Miller cap (XCM, see the note on it) and showed that thd_8ma over mismatch needed more margin at ff_hot. MB2 and LS_P went back to 240/2: thd_8ma at ff_hot, 1.62 V read -42.73 dB against -41.33 dB with 180/1.5 (thd bench, schematic), and loop B kept 57.85 deg at ff_hot with the 18 x 18 um XCM (loop bench, ff_hot, schematic). XCM is now 22 x 22 um for the drawn core's margin. The figures are in the note on thd_8ma over mismatch. The replica with its drain where MB2's is stays unbuilt.
