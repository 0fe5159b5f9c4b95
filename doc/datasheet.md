# ragexc datasheet

ragexc is a class-AB excitation current output stage for sensor-interface chips on SKY130, built from 1.8 V devices only. It takes a bipolar input current at IN and drives ten times that current out of OUT into an RTD or a strain-gauge bridge returned to mid-supply, up to ±8 mA peak, with an output impedance above 500 kΩ across the output's working window. One supply of 1.62 to 1.98 V serves from -40 to 125 °C.

Each half of the output is a 1:10 current mirror whose input device is held at the output's drain voltage by a two-transistor loop, so the output device's channel-length modulation cancels even where it runs into triode at the low supply. A translinear class-AB input splits the input current between the two halves. Two test pins let a production tester measure the gain as a ratio of two on-chip voltages, free of the absolute resistor tolerance.

## Block diagram

```
                     VDD
                      |
  IREF 10 uA --> bias tree --------------------------------+
                      |                                   |
  IN --[tg_in]-- XIN --> class-AB input --> I4 --> P mirror 1:10 (loop) --+
        [park]                          \-> I2 --> N mirror 1:10 (loop) --+--> OUT --> load to VMID
                                                                          |
  TEST_I, TEST_O, CLK, RST_N --> control logic --> switch enables     [tg_sense]
                                                                          |
  ATEST <-- S (R_sense = R_u/10) or R (R_ref = R_u, test current) <-------+
  PHASE  --> tells which of S and R is on ATEST
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| VMID | input | mid-supply reference, the load's return; supplied by the system |
| IREF | input | 10 µA bias reference current into the chip |
| IN | input | signal current, gain 10 A/A to OUT, positive into IN gives current out of OUT |
| OUT | output | excitation current, ±8 mA peak |
| TEST_I | digital input | test mode: replaces the pad input with the on-chip 0.4 mA test current |
| TEST_O | digital input | test mode: steers OUT into the on-chip sense resistor and starts the ATEST phases |
| CLK | digital input | test sequencer clock, 10 MHz |
| RST_N | digital input | asynchronous reset, low returns the stage to normal mode at once |
| ATEST | analog output | test readout of S or R, for a high-impedance tester input (10 MΩ, 10 pF) |
| PHASE | digital output | 0 while ATEST shows S, 1 while it shows R |

## Electrical characteristics

The table is written from the last whole sign-off run by `make datasheet`. Min and max are taken over the corners that the row is judged at (typical, ss and ff at both temperature ends, supply at the corner's value unless the conditions name one), or over the mismatch seeds where the row has them. The transistor rows are simulated with the drawn output branch (half_n and half_p) extracted from its layout with capacitance only, and the input stage, bias and test path as schematics with estimated wire loads. The model row compares the Verilog-A model, fitted at each corner, with the same transistors.

<!-- characteristics begin -->
<!-- characteristics end -->

The output impedance at ss_cold is below the limit: the level shifters' current sources leave saturation inside the window at 1.62 V and -40 °C. The cause and the three attempts to cure it are in the design review (case F1), and the row is listed as unmet.

## Typical curves

All curves are from the same sign-off run, with the drawn output branch extracted (capacitance only) and the other blocks as schematics.

![DC transfer and gain error](datasheet_transfer.png)

![Output impedance across the window](datasheet_rout.png)

![Small-signal response](datasheet_ac.png)

The THD against amplitude comes from the Verilog-A model, fitted on the extracted core at each corner, because a transient per amplitude and corner on the transistors would take too long for every run. Its record, with the model's agreement at 8 mA, is doc/thd_amplitude.md.

![THD against amplitude (model)](thd_amplitude.png)

## Quiescent current and start-up

The quiescent supply current is the current from VDD with no input, IREF included, averaged once the stage has settled (idle bench, typical corner, in the table above). After VDD reaches its value, both output currents settle within 1 % of their quiescent values in well under a microsecond (startup bench, VDD ramped from 0 over 10 µs). The start-up bench also checks that each output device carries its quiescent current, so that a dead half cannot pass.

## Production test

The test measures the gain through the P half of the output with the on-chip test current. The tester needs the clock, the two test pins and a high-impedance voltmeter on ATEST, referred to VMID.

1. Power up with IREF and VMID applied and CLK running at 10 MHz. Hold RST_N low for at least one clock, then release it. The stage is now in normal mode (pad input connected, ATEST open, PHASE low).
2. Keep the pad load (50 Ω to VMID) connected and raise TEST_O. After the two-flop synchroniser, tg_sense closes on the third clock, and ATEST shows S from the fourth (0.4 µs at 10 MHz). From then on the output current also flows through R_sense.
3. Remove the pad load at least 1 µs after TEST_O has risen.
4. Raise TEST_I. The input moves one step every two clocks, break before make: the pad is parked at VMID, then disconnected, then the 0.4 mA test current is switched into XIN. The output now carries 4 mA into R_sense, and the test current flows through R_ref.
5. ATEST alternates between S (PHASE low) and R (PHASE high). Each phase lasts 32 clocks (3.2 µs) with one idle clock between phases, during which ATEST is open. Read V_S = V(ATEST) - V(VMID) during the last microsecond of an S phase, and V_R during the second microsecond of the following R phase, when ATEST has settled on the tester's 10 pF.
6. The test gain is G = 10 · V_S / V_R. R_sense is ten units of R_ref in parallel, so the ratio holds whatever the absolute value of the resistor. Both readings are near 0.2 V (table below).
7. Release TEST_I after the R phase being read has ended, since a phase always runs to its end and an R phase without the test current reads VMID. Then reconnect the pad load and release TEST_O, or pull RST_N low, which returns the stage to normal mode at once.

The test gain tracks the normal-mode gain within ±3 % (test_gain rows). To guarantee a normal-mode gain of 10 A/A ±5 %, a part passes when 9.785 ≤ G ≤ 10.185, that is 9.5 × 1.03 and 10.5 × 0.97.

<!-- test-levels begin -->
<!-- test-levels end -->

## Area

The drawn output branch is measured from its GDS. The other analog blocks are not drawn yet, so their area is estimated from their schematics: the summed gate and resistor area of each block times the footprint factor of the drawn branch (its cell area over its own summed gate and resistor area), which includes contacts, spacing, wells and local wiring. MIM capacitors sit over the devices, so a block takes the larger of its device estimate and 1.2 times its capacitor area. The control logic's area is the die of its routed block.

<!-- area begin -->
<!-- area end -->
