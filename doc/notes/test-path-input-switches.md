# Sizing of tg_in and the park switch

The first tg_in and park switch (120 um pfet, 40 um nfet) leaked 0.25 nA into XIN at 125 C, flat over the sweep. The off gates are 0.8 V beyond their sources near mid-supply, so the channel was not at fault. The current came from the n+ junctions, whose saturation current density in the kit is about a hundred times that of p+ in the n-well.

The nfet was then cut to 10 um and widened the pfet to 140 um, and the testbench reported 173 ohm at ss, -40 C. That figure covered only current into IN. The testbench took the larger of the two directions with a vector trick that kept the positive value alone. Printing both directions showed 253 ohm for 0.8 mA out of IN.

Near mid-supply at 1.62 V neither half conducts well on its own. Current into IN raises the pfet's source, and current out of IN lowers the nfet's source, so each half carries one direction, and a 140 um pfet alone saturates near 0.25 mA when its source stays at XIN. The nfet went back up to 30 um and the pfet to 180 um. The switches now measure 139 ohm (into IN) and 132 ohm (out of IN) at ss, -40 C, and each switch leaks 0.09 nA at 125 C. The testbench prints both directions.

Every figure in this note is from the unit testbench of the block (benches/blocks/test_path.sp) on the schematic, at the corner named, unless the note says otherwise.
