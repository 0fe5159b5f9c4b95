# half_n: loop A and the large follower's gate

## What failed
With the 1800/0.5 follower in place and the first cut's compensation (Cc_N 78 x 78 um to VSS, XCMN 18 x 18 um from XN to FN), the loop bench read loop A at 48.5 deg at -1 mA, ss_cold, crossing at 7.7 MHz (schematic). The margin fell steadily from 80.4 deg at -8 mA to that point.

## Cause
With G_N held by the replica loop, MA2's 2.6 pF of gate capacitance sits on XN, and its 1800 um of drain sits on dn. The loop's phase dipped to -133 deg near 10 MHz before the Miller cap's path took over above 20 MHz, so the XN and dn poles were near the crossover at the low output currents. This is review case S1.

## Fix
XCMN went to 36 x 36 um (2.6 pF), about MA2's gate capacitance, so the loop passes the XN and dn poles on the Miller cap. Cc_N first went to 60 x 60 um to keep the bandwidth, but with the replica loop compensated loop A then kept only 63.5 deg at quiescent at ff_hot, so Cc_N went back to 78 x 78 um. Loop A now keeps 66.3 deg or more at every corner and 66.9 deg or more at every crossing, its worst points at quiescent with OUT forced, and the ac bench reads 1.91 MHz at ss_hot against 1.75 MHz before this change (loop and ac benches, schematic). MA1 at two units also helps here, because it moves dn's pole up.
