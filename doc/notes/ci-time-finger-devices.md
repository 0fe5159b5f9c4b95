# CI time: one transistor per drawn finger

## What failed

The landing CI of the last session did not finish within CI's 7200 s. On this machine (8 cores) the clean-clone CI run of commit 279ada7 was still in the faults stage of `signoff run signoff/ragexc.toml` after 8400 s. Its spec stage alone took 7398 s, and the benches' run times added up to 937 minutes. The run of a506a17 before it took 9258 s and 1033 CPU-minutes. A CI machine may have 2 cores.

| Bench (CI run of 279ada7, summed run times) | minutes |
|---|---|
| rout (5 corners, 40 samples at ss_cold) | 245 |
| transfer (5 corners, 40 samples each at ss_cold and ss_hot) | 196 |
| thd (5 corners, 40 samples at ff_hot) | 142 |
| testmode | 104 |
| reset | 57 |
| loop | 51 |
| model, function, testgain, peaking, startup, idle, ac | 142 |

## Cause

signoff's extraction of the drawn halves writes every finger as its own transistor: 511 in half_n and 343 in half_p, where the schematics hold a few dozen devices with nf and repeated units. Every Newton iteration of every bench evaluates all of them. A transfer run at tt took 60.7 s on that netlist.

## Fix

`make layout` now writes the netlist that the benches simulate itself, and signoff/ragexc.toml names it for both cells (`extracted`):

- layout/extract.tcl has Magic extract the flattened cell, capacitance only, with every capacitor.
- scripts/merge_fingers.py merges fingers that have the same four nets, model and geometry (w, l, ad, as, pd, ps) into one instance with m = mult = the count. It keeps the end fingers of other areas apart, keeps every capacitor, and writes the schematic's port order.

The merge is exact for a capacitance-only netlist: the fingers are in parallel, and ngspice's m scales currents and charges. The kit's mismatch term divides by sqrt(l * w * mult). With mult = m, the merged instance has the spread of its fingers averaged. In a two-device deck (nfet_01v8_lvt 10/0.5, mismatch on, one seed), m=4 with mult=4 gave half the deviation of m=4 with mult=1, and m=4 gave four times the current of m=1. Magic's own netlist, finger by finger, is still what signoff/core.toml signs the two cells off on.

A first version took Magic's netlist from `signoff extract`. That command writes nothing for a layout that does not match its schematic, so `make layout` stopped in the copy of the planted fault mirror_input_finger_on_out, which LVS must catch, and a fault whose build crashes is not caught. The project's own extraction is written whatever the match, and signoff judges the match.

The benches also run on KLU in place of ngspice's sparse solver (`[spice] options` in signoff/ragexc.toml). No bench runs .noise, which KLU breaks.

The first three rows are decks of the CI run of 279ada7 at tt, run again by ngspice alone with the netlist swapped. The last two compare that CI run with `signoff sim signoff/ragexc.toml rout --corner ss_cold` on the merged netlist.

| Run | before | after |
|---|---|---|
| transfer bench, tt, one run | 60.7 s | 6.6 s |
| transfer, tt: every figure, and the 33 points of the sweep | | the same, to 4e-6 relative |
| reset bench, tt, merged netlist: sparse solver against KLU | 456 s | 253 s, every measure the same to its sixth digit |
| rout bench, ss_cold and its 40 samples (`signoff sim`, CPU time) | 227 min (CI run above) | 21 min |
| rout, ss_cold, nominal | 2013 kohm | 2013 kohm |

The mismatch samples draw one value per merged instance where they drew one per finger, so a sample's figures differ from those of the same seed before. The worst of each row's 40 samples moved as follows (before: the clean-clone CI run of f527b3e, finger by finger; after: the run below):

| Row | before | after |
|---|---|---|
| c6_xin_rest_mismatch | 4.626 mV, ss_cold sample 2 | 4.626 mV, ss_cold sample 2 |
| thd_8ma_mismatch | -49.35 dB, ff_hot sample 13 | -49.31 dB, ff_hot sample 10 |
| rout_mismatch | 1412 kohm, ss_cold sample 38 | 1357 kohm, ss_cold sample 21 |
| test_gain_mismatch | -1.572 %, tt sample 11 | -1.595 %, tt sample 11 |
| gain_yield | 1, ss_cold | 1, ss_cold |

The whole-IP benches (function, testmode, reset, startup and idle) gain less, about 2 times from the merge and 1.8 times from KLU. The routed logic's transistors (from OpenROAD's write_cdl) then take most of each run.

`signoff run signoff/ragexc.toml` in the working checkout (8 cores, both changes, extracted halves) took 26.5 minutes and 160.7 CPU-minutes, with the spec stage 1374 s and the four faults caught. It ended in SIGNOFF OPEN, with model_thd the only miss (-4.88 dB at tt, on the pending list). The benches' run times added up to 151 minutes: testmode 37, reset 22, thd 19, rout 19, transfer 17, function 13, startup 6, and the other eight 18. That is still past the 100 CPU-minutes that CI aims at (signoff/pending, ci_time).

The clean-clone CI run of commit dffac58, held to two cores with taskset and with an empty HOME, took 5189 s and 164.4 CPU-minutes by its own CPU line, under CI's 7200 s. It gave the same verdicts and the same row figures as the run above: core SIGNOFF PASS, 135 tests passed, and ragexc SIGNOFF OPEN with only model_thd missed (-4.865 dB at tt).
