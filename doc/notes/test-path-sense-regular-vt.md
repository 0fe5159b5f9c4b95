# Regular-Vt tg_sense sized from the wrong bias

To cure the leakage of the lvt switch a pfet_01v8 was tried at l=0.18. A single-device check (a throw-away deck, not kept) with 0.1 mA in 10 um suggested 2200 um for 13 ohm at ss, -40 C. In the unit testbench, with 4 mA in 2200 um, the switch measured 34 ohm.

The single-device check ran at ten times the current density of the real switch, so it had 0.28 V across the device instead of 0.06 V. The higher end of a pfet switch is its source, so the check raised the source and the gate drive with it, and the threshold of the regular device at -40 C made that difference large. At the real bias the regular device needs about seven times the width of the lvt device.

The design went back to lvt with a longer channel, and since then the switch is sized in the unit testbench at its operating point (4 mA, the sense node 0.17 to 0.24 V above VMID).

Every figure in this note is from the unit testbench of the block (benches/blocks/test_path.sp) on the schematic, at the corner named, unless the note says otherwise.
