# Known-answer records need tight ngspice tolerances

The THD case record (tests/cases/cases.cir) drives a B-source with 8 mA × (x + 0.01 x² + 0.01 x³), which has an exact answer of -45.116 dB. The first record read -44.989 dB, with h3 at -51.75 dBc instead of -52.11 dBc and a floor of spurious harmonics near -90 dBc.

The measurement was not at fault. With the default reltol of 1e-3, the B-source current written by ngspice differed from the expression by up to 2.4 µA (3e-4 of full scale), because Newton stops as soon as the change is within tolerance. That error is not periodic noise but a small distortion of its own, and it lands on the harmonics.

The deck now sets `reltol=1e-7 abstol=1e-15 vntol=1e-12`, after which the current matches the expression to 0.2 nA and the record reads -45.116 dB with the unused harmonics below -165 dBc. Note that the same effect applies to real benches: a THD figure near -60 dB needs a reltol well below the default.

The figures in this note are from the pytest cases of the measurement package (tests/) and their records in tests/cases/, not from a circuit bench.
