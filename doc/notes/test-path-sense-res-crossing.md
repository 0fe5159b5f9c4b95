# tg_sense missed 15 ohm with slow transistors and low poly resistance

With 1440 um the switch met 15 ohm at every corner of the specification (13.0 ohm worst, ss at -40 C with high poly resistance). Crossing the slow transistors with low poly resistance at 1.62 V and -40 C gave 16.5 ohm.

Low R_u puts the sense node only 4 mA x 41.6 ohm = 0.166 V above VMID, instead of 0.22 V. The source of the pass device drops by the same amount, and at -40 C the slow lvt pfet has little gate drive to spare.

The width went to 1760 um. The crossing now reads 14.0 ohm and the worst corner 10.9 ohm, at the cost of 0.54 uA instead of 0.44 uA of leakage at the top of the swing (ff, 125 C).

Every figure in this note is from the unit testbench of the block (benches/blocks/test_path.sp) on the schematic, at the corner named, unless the note says otherwise.
