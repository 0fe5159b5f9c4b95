# Gain fit range edges

The first gain tests failed on the negative side (gain_negative read 10.48 instead of 10.2, offset 19.6 µA instead of 2 µA). The synthetic transfer had a dead band for |input| < 1e-4 and the fit started at exactly 1e-4. The sweep point built by numpy's linspace came out as -9.9999999e-05 on one side only, so it was zeroed by the dead band and still taken into the fit by the range margin.

The margin stays, because ngspice prints sweep values with eight digits and a point intended at the edge can land just inside or outside it. The test now keeps its dead band well below the fit range. In a testbench the same rule holds: the fit range must start clear of the crossover region, not exactly at its end.

The figures in this note are from the pytest cases of the measurement package (tests/) and their records in tests/cases/, not from a circuit bench.
