ragexc model fit: output current against OUT at no input
.include ${header}
.include ${netlist}
.include ${root}/cells/ragexc_core.spice
.include ${root}/benches/include/supplies.inc
.include ${root}/benches/include/core_normal.inc
.include ${root}/benches/include/norton.inc
Iin 0 in dc 0

* OUT ramped over mid-supply +-0.3 V in place of the load, slowly for the reason of
* the transfer deck
Vforce out vmid dc 0 pwl(0 0 20u 0 120u -0.3 720u 0.3)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1u 720u 0 1u
let v_out = v(out) - v(vmid)
wrdata rout.txt v_out i(vforce)
.endc
.end
