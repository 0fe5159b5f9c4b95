ragexc model fit: small-signal current gain at quiescent
.include ${header}
.include ${netlist}
.include ${root}/cells/ragexc_core.spice
.include ${root}/benches/include/supplies.inc
.include ${root}/benches/include/core_normal.inc
.include ${root}/benches/include/norton.inc
.include ${root}/benches/include/load.inc
Iin 0 in dc 0 ac 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
ac dec 20 10k 100meg
let gain = mag(i(vload))
wrdata ac.txt gain
.endc
.end
