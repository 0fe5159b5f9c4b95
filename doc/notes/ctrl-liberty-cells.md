# ctrl: Yosys check reported undriven outputs

## What failed

After `dfflibmap` and `abc`, `check -assert` in the synthesis script failed with "Wire ragexc_ctrl.\EN_IN is used but has no driver" for all seven outputs, although the log showed 22 flip-flops mapped.

## Cause

The kit's cells were instantiated as unknown modules, so Yosys did not know which of their pins are outputs and saw the Q nets as undriven.

## Fix

The script reads the Liberty file with `read_liberty -lib` before elaboration, so every kit cell is known with its pin directions.

The figures are from the synthesis log of `make logic`.
