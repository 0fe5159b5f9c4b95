ragexc model bench: sine into 50 ohm, transistors
.include ${header}
.include ${netlist}
.include ${root}/cells/ragexc_core.spice
.include ${root}/benches/include/supplies.inc
.include ${root}/benches/include/core_normal.inc
.include ${root}/benches/include/norton.inc
.include ${root}/benches/include/load.inc
Iin 0 in dc 0 sin(0 ${amplitude} ${frequency})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* one settling period and the captured ones, 2000 points a period
tran ${step} ${stop} 0 ${step}
wrdata ${record} i(vload)
.endc
.end
