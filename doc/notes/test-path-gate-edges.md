# test_path gate drivers were too fast

The first drivers (a last stage of 8/16 um for tg_sense and 2/4 um for tg_in and the park switch) switched the pass gates in 0.16 to 0.6 ns at tt. Such edges push the gate charge of the large switches into OUT, IN and XIN in a fraction of a nanosecond, which a test mode that changes once per phase does not need.

The last stages were reduced to 4/8 um for the 7 pF tg_sense gate and to the minimum width for the 0.5 pF pfet gates of tg_in and the park switch. The pfet gates now move in 1.1 to 2.8 ns (tg_in, park) and 1.8 to 4.3 ns (tg_sense) across the corners.

Every figure in this note is from the unit testbench of the block (benches/blocks/test_path.sp) on the schematic, at the corner named, unless the note says otherwise.
