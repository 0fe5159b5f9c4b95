# ctrl: SEL_S one clock early in the transistor-level check

## What failed

The first run of the transistor-level check at tt (`benches/blocks/ctrl.sp`) reported SEL_S rising in the same clock as SEL_R fell at 7.85 us, with no idle clock between the R and S phases, and again in the clock in which EN_SENSE fell at the end of the run. The S phase that followed lasted 33 clocks. The same netlist passed a gate-level Icarus run with the kit's Verilog models, and a netlist rebuilt from the SPICE instance lines (kit pin order) passed as well, so the cells were connected correctly.

## Cause

The waveforms showed the SEL_S flip-flop's output rising at the clock edge while its D input was still low, and D rose only about 0.5 ns after the clock crossed half supply. A single dfrtp_1 driven on its own holds its value with D changing 0.1 ns after the clock, so the circuit has margin. The error came from ngspice's default trapezoidal integration, which took steps of about 0.3 ns across the clock edge and resolved the flip-flop's latch wrongly.

## Fix

The deck uses `.option method=gear`. With gear integration the sequence is correct at tt and ss, and a run with `trtol=1 reltol=1e-4` added gives the same edges within 0.1 ns.

## Again at ff_hot

With gear integration alone, the same check at ff, 1.98 V, 125 C reported S and R phases of 7 to 17 clocks instead of 32, PHASE edges away from R phases, and the input path not back in normal mode at the end; the testmode bench at ff_hot then read the same ATEST value in both windows. A copy with a maximum step of 0.1 ns passed with no failure, while maximum steps of 0.5 ns and 1 ns still failed, so the circuit is right and the integration is not. With `.option method=gear trtol=1` the check passes with no failure at all five corners of the specification, and the function and testmode benches use the same options.
