# ragexc: test-mode gain at the fs_hot crossing

## What was seen
The testgain bench reads test_gain_dc -2.42 % at fs_hot (`signoff sim crossings/crossings.toml testgain --corner fs_hot`, half_n and half_p extracted, the rest schematic), against the row's +-3 %. That is the least margin of any met row in the crossings record. Normal-mode gain is 9.943 A/A there and test-mode gain 9.703 A/A.

## Terms
A scratch copy of the bench's deck repeats its three operating points (normal mode at +0.4 mA, then the S and R phases) plus one at zero input, and saves the currents of both test legs, tg_sense, M2, M4, the nmos turnaround, M11, M12 and M14, and the voltages of XIN, the sense node and the reference node. The ratio of the two gains then splits into the factors below, whose logarithms add up to the bench's -2.42 %.

| Term | Share |
|---|---|
| Test legs: ITEST 386.19 uA into XIN at 1.144 V, ITEST_REF 392.51 uA into R_ref at 1.017 V | -1.62 % |
| Off test leg in normal mode: 3.26 uA into XIN with its cascode gate at VDD, so M4 carries 0.82 % more than the pad's input | -0.81 % |
| P half's mirror M12/M11 at the test point (OUT 1.041 V into R_sense) against the normal point (OUT 1.009 V into 50 ohm): 9.950 against 9.958 | -0.09 % |
| Norton source's loss in normal mode only | +0.09 % |
| Offset: the N half's 40 uA at both points, over test and normal inputs that differ by 3.5 % | -0.04 % |
| R_sense against R_ref (52.69 and 526.8 ohm) | +0.02 % |
| nmos turnaround, M11 against the turnaround, ATEST taps, tg_sense | under 0.01 % each |

So the test legs set the error. Their two copies sit at VSDs 127 mV apart, because XIN rises to 1.144 V in test mode (M4's VSG at 0.39 mA) while the reference node sits at VMID + 0.2 V, and at 125 C with slow pfets the cascoded 320/1 legs lose 1.6 % over that difference. The off leg's leakage is pfet_01v8_lvt at VSG = 0 and 125 C, and it also enters XIN at rest (3.63 uA at zero input). Both legs are in the bias cell; neither was changed here. Holding ITEST's leg at ITEST_REF's VSD, or a leg that stays saturated with 0.48 V, would remove the first term, and switching the leg's mirror gate off as well as its cascode would remove the second.

With the turnaround sizes of the note on the turnaround legs at 125 C the row reads -2.41 % there (same bench and configuration); the turnarounds were never a term of it.
