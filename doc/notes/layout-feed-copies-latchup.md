# half_n: the wider feed copies broke the latch-up rule

## What failed
With half_n's feed, its diode and the two copies into DN widened from 64/4 to 128/4 and drawn with the same four fingers (32 um each), Magic's full DRC in `make layout` reported 39 errors, all "P-diff distance to N-tap must be < 15.0um (LU.3)", the first at (5, 49.19) to (5.29, 53.69), in band C's row of copies.

## Cause
The row's n-well taps run along the row's top and bottom edges. A 32 um finger puts the middle of its p-diffusion about 16 um from either, past the kit's 15 um.

## Fix
Eight fingers of 16 um for each copy (layout/ragexc_core.tcl, `feed`, `diode`, `copy1` and `copy2` of half_n at 128 4 8), as the 64/4 copies had. Magic's DRC then reports 0 errors, and `signoff run signoff/core.toml` passes DRC and LVS. The row is twice as long, and half_n widened from 132.2 x 94.8 to 191.7 x 94.8 um (Magic's log of `make layout`).
