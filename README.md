# ragexc

ragexc is a class-AB excitation current output stage for an industrial sensor-interface chip, on SKY130 with 1.8 V devices only. It drives a bipolar current of up to ±8 mA peak into RTD and strain-gauge bridges returned to mid-supply, with a current gain of 10 A/A and an output impedance above 500 kΩ, from one supply of 1.62 to 1.98 V over -40 to 125 °C.

The output is two 1:10 current mirrors, an nfet one (M13:M14) that sinks and a pfet one (M11:M12) that sources. What sets the design apart is how each mirror keeps its ratio with only 0.41 V across the output device at 1.62 V. A two-transistor loop drives the mirror gate, and its source follower holds the mirror's input drain at the output voltage, so both devices of the mirror see the same VDS and the channel-length modulation of the output device cancels, in saturation and in triode alike. A replica level shifter of the follower, tapped on the output, makes the follower's gate voltage, and a far-side assist (a differential pair driving an auxiliary device beside the follower) takes over near the rail where the follower runs out of headroom.

## Block diagram

```
            IREF 10 uA (bench)
                |
          +-----v-----+  VBN, VBNC (= IREF net), VBP, VBPC
          |   bias    |-----------------------------------------------+
          +-----------+  ITEST (0.4 mA, into XIN), ITEST_REF          |
   IN --[tg_in]--+----- XIN                                            |
         [park]  |       |                                             |
        to VMID  |  +----v------+   I_N = I2 (pushed)   +-----------v----+
                 |  | input_ab  |---------------------->| half_n M13:M14 |--+
                 |  | M1..M4 +  |   I_P = I4 (pulled)   | half_p M11:M12 |  +--> OUT
                 |  | turnaround|<----------------------|  loops, assists|--+     |
                 |  +-----------+                       +----------------+   [tg_sense]
                 |                                                              |
 TEST_I TEST_O CLK RST_N --> ragexc_ctrl --> switch enables        S (R_u/10)  R (R_u)
                                                                         |        |
 ATEST <--[tg_s / tg_r]-- S or R in turn, PHASE tells which              +- VMID -+
```

| Block | File | Ports |
|---|---|---|
| bias | cells/bias.spice | IREF EN_TEST VBN VBP VBPC ITEST ITEST_REF VDD VSS |
| input_ab | cells/input_ab.spice | XIN XN XP VMID VBN VBNC VBP VBPC VDD VSS |
| half_n | cells/half_n.spice | OUT XN FN GN AN AG VBN VBNC VBP VBPC VDD VSS |
| half_p | cells/half_p.spice | OUT XP FP GP AN AG VBN VBNC VBP VBPC VDD VSS |
| test_path | cells/test_path.spice | IN XIN OUT VMID ATEST ITEST_REF EN_IN PARK_IN EN_SENSE SEL_S SEL_R VDD VSS |
| ragexc_ctrl | rtl/ragexc_ctrl.sv | CLK RST_N TEST_I TEST_O EN_IN PARK_IN EN_TEST EN_SENSE SEL_S SEL_R PHASE |
| ragexc_core | cells/ragexc_core.spice | VDD VSS VMID IREF IN OUT ATEST and the six switch enables |
| ragexc | cells/ragexc.spice | VDD VSS VMID IREF IN OUT TEST_I TEST_O CLK RST_N ATEST PHASE |

Each half brings out its mirror gate and its assist's output twice (FN and GN, AN and AG). The top joins each pair into one net, and the loop bench breaks them there to measure each loop by Tian's method.

## Results

Every figure below is from the schematic (the drawn core does not exist yet), run by `signoff run signoff/ragexc.toml`, and is the worst over the corners that the row names. The table is written by `make results` from the values that run leaves.

<!-- results begin -->
<!-- results end -->

## Getting started

The project needs the sign-off command `signoff` on PATH, ngspice, Yosys, the SKY130 kit under $PDK_ROOT, and Python 3 with numpy, scipy and pytest (`.ci/run` installs what is missing). Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has every failure on the pending list, signoff/pending, which CI prints.

```
make function     # main job: the whole IP with its logic, function bench at tt
make test         # pytest cases of the measurement package
```

`make signoff` runs every bench at every corner against the specification's rows, and `make results` then rewrites the table above.

## Benches

| Bench | What it does | Figures |
|---|---|---|
| function | whole IP with the logic as cells, 10 kHz 0.8 mA peak into 50 Ω | iout_amplitude_ma |
| thd | core, 10 kHz at 8 and 4 mA peak, spectrum by ragexc_measure | thd_8ma_db, thd_4ma_db |
| rout | core at quiescent, OUT forced over mid-supply ±0.3 V in 5 mV steps | rout_min_kohm, both ends, profile |
| transfer | core, DC sweep of ±0.8 mA input, straight-line fit over ±0.1 to ±0.8 mA | gain, gain_ok, XN - OUT and XP - OUT at ±8 mA |
| ac | core, small-signal gain from the Norton input at quiescent | bw_mhz |
| loop | blocks wired with Tian probes at both mirror gates and both assist outputs, -8 to +8 mA in 1 mA steps and four forced quiescent points | pm_a_deg, pm_b_deg |
| idle | whole IP, transient, supply current averaged (IREF included) | iq_ua |
| startup | whole IP, supply ramped over 10 us, M14 and M12 timed into a 1 % band of a separate operating point | settle_us |
| testmode | whole IP with the logic clocked at 10 MHz, normal mode then TEST_O and TEST_I, ATEST read in both phases | test_gain_error_pct, V(OUT) and XP - OUT in test mode |

Every bench feeds the input through a Norton source of 1 MΩ and 2 pF, returns the load to a VMID source at VDD/2, drives every digital pin through 1 kΩ with 1 ns edges, and runs ngspice on one thread. The post scripts of thd, rout, transfer and loop are the package ragexc_measure, which has its own tests in tests/.
