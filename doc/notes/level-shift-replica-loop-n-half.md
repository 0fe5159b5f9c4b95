# half_n: the level shift as a replica loop

The follower MA2 holds XN on OUT only if its gate G_N sits one VGS(MA2) above OUT. The N half now makes that gate with a loop. LS_N is an exact copy of MA2 with its source on OUT, and its drain sits in a copy of the main fold (three long pfet sources into dn_replica, two units of MA1 on VGA into fn_replica, two cascoded unit sinks out of fn_replica). When LS_N carries less than MA2's current, the surplus flows through the MA1 copy and raises fn_replica. A second stage compares fn_replica with a fixed reference and drives LO, which the top joins to LG, the gate of both MA2 and LS_N. So the loop settles where LS_N carries what the fold leaves for it, and that is what MA2 carries, at the same VDS. Density, length and corner then no longer part the two devices, which the diode replica of the earlier cuts could not manage (see the note on rout at ss_cold on the N side).

The far-side assist (FA_N and AX_N) is gone. The follower now holds XN within 1.2 mV of OUT over the whole N side of the swing (transfer bench at every corner, and its circuit at ff_hot and 1.62 V) and within 0.5 mV over the whole rout window at every corner and crossing (rout bench, schematic).

## Devices

| Role | Device | Size | Current |
|---|---|---|---|
| Follower MA2, replica LS_N | nfet_01v8_lvt, isolated p-well, body on own source | 1800/0.5 each, 18 instances of 100/0.5 with nf=10 | 3.9 to 5.1 uA over the corners |
| Fold sources, main and replica | pfet_01v8_lvt from VBPL | 128/4, three each | 3 units |
| MA1 and its copy | pfet_01v8_lvt on VGA | 2 x 20/1 each | 2 units |
| FN sink and its copy | cascoded nfet_01v8 units | 2 each | 2 units |
| Fold node zero | res_high_po_0p35 and cap_mim_m3_1 | 105 k, 55 x 55 um (6.1 pF) | |
| Second stage pair | nfet_01v8_lvt, 160 k between the sources, 11 x 11 um phase-advance cap | 10/1 each | 1 unit per side |
| Second stage load | pfet_01v8_lvt mirror | 20/1 each | 1 unit per side |
| Stage reference | nfet_01v8_lvt diode on 42 k | 10/1 | 1 unit |
| Gate to OUT | cap_mim_m3_1 | 60 x 60 um (7.2 pF) | |
| Ion cascode | nfet_01v8 | 8/4 | 1 unit |

The stage's reference is a copy of the pair device standing on 0.2 V, so its two tails keep about 0.2 V at every corner. Its output reaches from 0.15 V to within 54 mV of VDD with XN still within 0.7 mV of OUT (rout bench circuit swept past the window, ff_hot at 1.62 V and ss_cold, schematic). The lowest gate the N half asks for is 0.57 V (ff_hot, 1.62 V, -7.5 mA).

## The follower alone

The follower needs its VGS at most about 0.41 V at ss_cold, because G_N = OUT + VGS must stay 0.1 V under VDD at the top of the rout window (OUT = 1.11 V at 1.62 V). Figures for 5 uA with the body on the source (device alone, schematic):

| W/L | corner | diode | VDS = 0.2 V | VDS = 0.33 V | VDS = 0.8 V |
|---|---|---|---|---|---|
| 1800/0.5, 10 um fingers | ss_cold | 0.403 V | 0.407 V | 0.404 V | 0.398 V |
| 1800/0.5, 10 um fingers | ff_hot | 0.156 V | 0.155 V | 0.152 V | 0.144 V |
| 1000/0.5, 5 um fingers | ss_cold | 0.426 V | 0.430 V | 0.427 V | 0.421 V |
| 1000/0.35, 5 um fingers | ss_cold | 0.432 V | 0.436 V | 0.433 V | 0.426 V |

In 5 um fingers 1500/0.5 read 0.416 V, so the plan's 1370/0.5 falls just short. At the same width L = 0.35 needs more VGS than L = 0.5 in this kit, so the shorter length buys nothing here. Each of the two devices has 2.6 pF of gate capacitance at ss_cold, and its 1800 um of drain puts the pole of dn (and of dn_replica) near 9 MHz at ff_hot even with two units through MA1 (loop bench circuit split at LG, schematic). That is why MA1 and its copy carry two units (see the note on the replica loop's phase margin).

The two devices sit in separate isolated p-wells, each body on its own source. One p-well at OUT would allow interdigitating them, and in normal operation MA2's body would then see only the few millivolts of XN - OUT. But XN leaves OUT by up to 0.76 V while the half starts (cold-start transient, ss_cold, schematic), and a p-well on OUT would then forward-bias MA2's source. The price is that MA2's well capacitance lands on XN, which the drawn cell will show.

## Accuracy

fn_replica has no DC load, so it integrates, and the replica's current no longer depends on where the stage must put LG. Across the rout window LG moves by 0.61 V and LS_N's current changes by 0.13 to 0.54 % over the thirteen corners and crossings (rout bench circuit, schematic). Read as the plan's figure (the stage's gain times the fold node's resistance times I_b, which must be at least 60 V), that is 114 V at ss_rc_low and 143 to 465 V elsewhere. XN - OUT stays between -0.07 and -0.46 mV over the window at every corner and crossing, and LS_N's own current reaches OUT with at most 0.23 uS.

## Results

Schematic, with half_p and input_ab as on the base of this work. THD at 1.62 V at every corner; iq at tt is the row.

| Figure (bench) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| rout at mid + 0.3 V (rout), kohm | 512 | 496 | 134 | 811 | 709 |
| rout at mid - 0.3 V (rout), kohm | 2087 | 289 | 3406 | 3041 | 41667 |
| N half's own conductance, largest in the window, uS | 0.08 | 0.10 | 0.45 | 0.06 | 0.13 |
| VDD - G_N at mid + 0.3 V (rout), V | 0.308 | 0.110 | 0.311 | 0.340 | 0.544 |
| loop A, worst point (loop), deg | 69.3 | 73.0 | 70.3 | 67.4 | 66.3 |
| replica loop, worst point (loop), deg | 79.3 | 90.9 | 79.6 | 77.6 | 66.2 |
| replica loop crossover (loop), MHz | 1.77 to 2.24 | 1.49 to 2.45 | 1.32 to 1.70 | 2.30 to 2.94 | 1.76 to 2.23 |
| thd_8ma (thd), dB | -48.98 | -47.10 | -46.08 | -49.80 | -41.87 |
| thd_4ma (thd), dB | -54.94 | -51.77 | -53.03 | -54.83 | -45.38 |
| gate_n_rail_us (thd), us | 0 | 7.48 | 0 | 0 | 0 |
| bandwidth (ac), MHz | 2.52 | 2.13 | 1.91 | 3.34 | 2.81 |
| gain (transfer), A/A | 9.986 | 9.967 | 9.963 | 9.999 | 10.045 |
| XN - OUT at -8 mA (transfer), mV | 0.37 | 0.16 | 0.59 | 0.31 | 1.06 |
| startup (startup), us | 0.16 | 0.32 | 0.22 | 0.11 | 0.16 |
| iq (idle), uA | 285.6 | | | | |

The N half's own conductance is the part of the rout bench's slope that comes from half_n itself, with the P half and input_ab's pmos turnaround leg taken out (device currents of the rout bench circuit, schematic). The rest of the rout figures are the note on rout at the top of the window.

At ss_cold the idle N gate has to sit at VDD near the +8 mA peak, since OUT + VGS is above VDD - 50 mV until OUT has fallen 46 mV from its peak. That takes 7.09 us on the sine, and the gate leaves 7.49 us after the peak (thd circuit at ss_cold, 1.62 V, schematic), so the loop itself adds 0.4 us. The loop bench leaves out one replica point at ss_cold (+8 mA, gate at 1.598 V), and the same point at fs_cold (1.602 V) and ss_rc_low (1.605 V). No other point is left out at any corner or crossing.

Over the eight crossings the replica loop keeps 66.6 deg or more (ff_hot_low) and loop A 66.9 deg or more, and VDD - G_N at the top of the window is 0.099 V or more (fs_cold) (loop and rout benches, schematic).
