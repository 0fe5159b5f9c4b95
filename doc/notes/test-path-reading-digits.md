# ATEST reading error that came from the testbench

The unit testbench first reported a reading error of 0.001 to 0.005%, which is far more than the 0.5 uV that the 1 Gohm tester load drops across R_ref.

The S reading was carried from one operating point to the next through a control variable (`set x = "$&x"`), which keeps only six significant digits. The formula also gave the error in percent of 1 rather than of the gain of 10. Tightening the ngspice tolerances did not change the figure, which pointed at the testbench.

The testbench now reads the first operating point's vector directly (`op1.atest_sense`) and prints 100·(V(S)/V(R) − 1), which is 0.0002 to 0.0003% at every corner.

Every figure in this note is from the unit testbench of the block (benches/blocks/test_path.sp) on the schematic, at the corner named, unless the note says otherwise.
