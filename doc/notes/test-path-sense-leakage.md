# tg_sense leaked microamps near the top of the output swing

The first tg_sense was 800 um of pfet_01v8_lvt at the minimum length of 0.35 um. It met 15 ohm at ss, but with the switch off the unit testbench measured 3.9 uA flowing from OUT at 1.78 V (ff, 1.98 V, 125 C), and 13 kohm of incremental resistance there.

The gate of the off switch sits at VDD, and OUT can come within 0.2 V of VDD in normal mode. The pfet then has only 0.2 V of reverse gate drive, which a short lvt device at ff and 125 C does not survive, because its threshold is near 0.3 V and drain-induced barrier lowering takes more at 0.8 V across the switch.

A single-device length scan (a throw-away deck, not kept) at ff, 125 C showed the leakage per 10 um at that bias falling from 50 nA at l=0.35 to 3 nA at l=0.5, while the on resistance per width rose by only 1.5 times. The device moved to l=0.5 and widened the device to 1760 um. The leakage at 1.78 V is now 0.54 uA (0.007% of 8 mA), and within 0.3 V of mid-supply the slope stays below 0.04 nA/V at the corners of the specification (2.1 nA/V with fast transistors at 1.62 V and 125 C).

Every figure in this note is from the unit testbench of the block (benches/blocks/test_path.sp) on the schematic, at the corner named, unless the note says otherwise.
