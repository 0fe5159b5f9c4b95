# half_n, half_p: XN and XP sat off OUT because the follower and shifter currents differed

## What failed
The transfer bench (schematic, before the first commit; that run's log was not kept) printed XN - OUT and XP - OUT of tens of millivolts at some output currents, where design review R2 asks for the follower to hold the mirror input on OUT.

## Cause
The follower's current came from short unit sources while the shifter's came from the long feed device, so the two currents differed through the short devices' drain-voltage dependence (DIBL) and the mismatch between a unit and the long device. Equal-density follower and shifter only put XN on OUT when their currents are equal.

## Fix
The sources of DN and the sinks of DP are long copies of the shifter's feed (L = 4 um, biased from the same long diode VBPL or VBNL), so follower and shifter run at the same current by construction.
