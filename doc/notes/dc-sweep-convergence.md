# DC sweeps: every point by gmin stepping

## What failed

With half_n and half_p extracted for the replica loops, the rout bench took 664 s at tt and 969 s at ss_cold, and the transfer bench 204 s at tt and about 300 s per mismatch sample (whole CI run on a clean clone, commit 0ea9437, eight cores shared with other runs). Its log shows dynamic gmin stepping at 121 of rout's 121 points and at 33 of transfer's 33. The extracted cells carry one device per finger (511 in half_n, 343 in half_p, against about 300 in the whole schematic core), so each gmin step costs more than it did, and the 40 mismatch samples of rout and the 80 of transfer would have taken most of a CI run.

## Cause

A run of the rout bench's deck by hand (tt, schematic, 13 points) fell back to gmin stepping at every point even with steps of 1e-12 V, and neither itl2 up to 1000, rshunt, gminfactor, pivrel, pivtol, the KLU solver nor the bypass option changed that. The same sweep with a .nodeset on every node, taken from a converged operating point, converged by Newton at every point. A nodeset on any one block's nodes alone did not, and a full set with three nodes set wrong sent the first point to gmin stepping and every later point with it. So what breaks Newton is not the circuit's solution but the state that gmin stepping leaves behind. ngspice chooses the pivot order of its sparse matrix when it reorders, with the diagonal gmin of the moment added, and keeps it until a pivot is exactly zero. Dynamic gmin stepping reorders at a gmin of 1e-3, and the pivots chosen there are poor once gmin is gone, which fits everything above but was not proven.

With nodesets from the sweep's first value, rout's points converged by Newton up to about mid + 0.1 V, where one point fell back to gmin stepping and every later one followed. Sweeping the window in six segments, each starting from its own operating point turned into nodesets, gave 9 gmin steppings in place of 121 (rout, tt, schematic).

## Fix

benches/include/nodesets.sh writes the operating point that a deck printed as .nodeset lines and a copy of the run's netlist that includes them, which the deck then sources. The rout bench sweeps its window in six segments and the transfer bench its input range in four, each from its own nodesets, and benches/include/join.sh joins the segments' records into the one the post scripts read. Newton's points are then as good as the tolerance allows, which left rout's current 1 nA off the gmin-stepped values at the default reltol of 1e-3 and made the least rout 1596 kohm at tt against 1938. Both decks now set reltol to 1e-6.

| Run (tt, extracted, one core) | before | segments and nodesets |
|---|---|---|
| rout bench | 664 s, 121 gmin steppings | 76 s, 4 |
| transfer bench | 204 s, 33 | 57 s, 6 |
| rout's current, largest difference from before | | 9.2e-12 A |
| transfer's output current, largest difference | | 1e-10 A |

The "before" times were taken with other runs sharing the machine. Every figure of both benches came out the same (rout_min_kohm 1933.7 against 1938.2 kohm, whose edge point takes a three-point slope, transfer's gain 9.9961 A/A and its other figures to the digits printed). The loop bench now does the same at each output current (the note on the loop bench's time-out at ss_cold). The peaking bench still runs an operating point from scratch at each point.

## Left open

In the clean-clone CI run of commit f527b3e, 5 of the transfer bench's 40 mismatch samples at ss_cold (9, 12, 13, 22 and 27) had points where Newton, gmin stepping and source stepping all failed at the relative tolerance of 1e-6 and ngspice's transient fallback gave the point; signoff notes that such a point may be unsettled. Their rows were met, but those points are not Newton-converged. The tolerance the transfer bench needs is set by its nanoampere figures against up to 8 mA, and 1e-5 (80 nA at 8 mA) has not been tried yet. It is on the pending list.
