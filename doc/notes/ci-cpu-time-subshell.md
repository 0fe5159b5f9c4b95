# CI: the CPU time printed as zero

## What failed
The clean-clone CI run on commit f527b3e ended with "6010 s wall, 0.0 CPU-minutes (0 s of user and system time)", while `time bash .ci/run` around the same run read 619.6 minutes of user and 12.7 of system time.

## Cause
.ci/run read bash's `times` inside a command substitution. That runs in a subshell, whose own children are none, so the second line of `times` was zero.

## Fix
.ci/run writes `times` to build/ci_times.txt from its own shell and reads the file, and fails when the figure cannot be read or is zero. A small script of the same form read 1 s for a 1.5 s busy loop, against 0 s before. The fixed line has not yet run in a whole CI run.
