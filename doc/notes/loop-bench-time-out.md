# Loop bench: time-out at ss_cold

## What failed

In the clean-clone CI run of commit a506a17 (8 cores, empty HOME) the loop bench at ss_cold had not finished after signoff's 30-minute limit, so pm_loop_a and pm_loop_b had no value there and the run ended in SIGNOFF FAIL. It had written 19 of its 21 points. The other four corners took 17 to 24 minutes each. The whole run took 9258 s and 1033 CPU-minutes, against 6010 s and 632 CPU-minutes for the run on f527b3e, with the same circuit and benches.

## Cause

At each point the bench runs one operating point and eight ac analyses (two for each of the four loops), and ngspice solves a new operating point for every ac run. On the extracted cells each of these nine started from scratch and fell back to dynamic gmin stepping, the same failure as in the DC sweeps (the note on the DC sweeps' convergence). At ss_cold a point took about 1.5 minutes.

## Fix

After each output-current point's op, the bench turns the op into nodesets (benches/include/nodesets.sh), sources the netlist with them and sets the point's sources again. The eight ac runs and the next point's op then converge by Newton. `remcirc` removes the previous circuit before each `source`. Without it, the first try grew past 8 GB per run within twenty points, one loaded circuit per point.

The forced points (OUT at mid-supply -0.3 to +0.3 V) run from scratch, as every point did before. From the +8 mA point's nodesets, the first forced point's op needed ngspice's transient fallback (tt). From that point's own nodesets, its ac runs needed the fallback too (ss_cold). Only the forced points and the first point still use gmin stepping.

| Run (signoff sim, extracted half_n and half_p, rest schematic) | before | nodesets |
|---|---|---|
| tt, wall time | 22 min (in the CI run above, shared cores) | 6.7 min (two runs side by side) |
| ss_cold, wall time | over 30 min, timed out (same) | 7.5 min |
| tt, pm_a_deg and pm_b_deg | 66.35, 66.14 deg | 66.35, 66.14 deg |
| tt, every point's margin (77 points) | | same to 0.01 deg |
| ss_cold, pm_a_deg and pm_b_deg | no value | 70.65, 62.79 deg |
| ss_cold, the 64 points the timed-out run wrote, margin run on its files | | same to 0.01 deg |

The ss_cold pm_b_deg of 62.79 deg is the figure of the whole run on f527b3e. The peaking bench still runs each of its operating points from scratch.
