# ctrl: phase state did not compile in Icarus

## What failed

The first version of `ragexc_ctrl` chose the next ATEST phase with conditional expressions (`test_o_sync ? PhaseS : PhaseOff`). Yosys with read_slang and Verilator accepted it, but Icarus stopped with "This assignment requires an explicit cast" on every such line.

## Cause

Icarus types the result of a conditional expression as a plain vector, not as the enum, so assigning it to an enum variable needs a cast.

## Fix

The next-state logic assigns a default (`phase_next = phase_state`) and sets the enum in if and else branches. The synthesised netlist did not change.
