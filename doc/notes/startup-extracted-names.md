# startup: the bench named devices that the extracted cells do not have

## What failed
With half_n and half_p extracted, the startup bench gave no value at any corner, and with it the rows startup, c4_startup_m14_alive and c4_startup_m12_alive (whole run of `signoff run signoff/ragexc.toml`, extracted). ngspice stopped on the first vector: `Error: RHS "@m.xdut.xcore.xhalf_n.xm14a.msky130_fd_pr__nfet_01v8[id] + ..."`.

## Cause
The bench read M14's and M12's currents as the sum of the drain currents of the schematic's instances XM14a to XM14j and XM12a to XM12j. The extracted cells name their devices X0, X1 and so on, in the extractor's order, and split each unit into its drawn fingers, so those names do not exist there.

## Fix
The bench now reads each current through a copy of the ten output units (nfet_01v8 20/0.5 and pfet_01v8_lvt 60/1, ten each), whose gate is driven with the mirror gate (FN, FP inside ragexc_core) and whose drain is held at V(OUT), both through voltage-controlled sources, so the copies load nothing in the IP. Each copy is ten instances of the unit, as the cells repeat theirs; a first version wrote one instance with m=10, which ngspice may drop on a subcircuit instance (here it did not: both forms read the same figures). The figures at ss_cold, the rows' worst corner: 96.5 uA for M14 and 86.4 uA for M12, settling in 0.45 us (`signoff sim signoff/ragexc.toml startup`, ss_cold, extracted). The copies carry what the schematic's units would at the same gate and drain voltages, not the drawn fingers' own current, which differs by the drawn junctions and by the strap drop (under 0.3 ohm, see the strap budget in doc/layout.md).
