# ctrl: asynchronous reset from test mode

## What happens

RST_N clears every flip-flop at once. When it is asserted while the test current is on (EN_IN, PARK_IN, EN_TEST at 0, 1, 1), EN_TEST and PARK_IN fall and EN_IN rises within the flip-flops' reset delays, with no order between them. Every other change of the input path is a clocked step of one output.

## Measured

A copy of the transistor-level check with RST_N pulsed low for 200 ns at 3.013 us (test mode, tt, 1.8 V, 27 C) gave:

| Quantity | Value |
|---|---|
| Time with EN_IN and EN_TEST both above 10% of the supply | 0.13 ns |
| Time with EN_IN and PARK_IN both below 90% of the supply | 0.48 ns |

## Status

The logic cannot order these edges without clocks, and a reset that waited for clocks would no longer be asynchronous, so nothing has been changed. The overlap is a fraction of a nanosecond against the 200 ns gaps of the clocked sequence. Whether the input switches tolerate it has not been checked at the circuit level. It was measured at tt only.
