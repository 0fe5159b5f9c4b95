ragexc model bench: 10 kHz sine at 8 mA peak into 50 ohm, transistors
.include ${header}
.include ${netlist}
.include ${root}/cells/ragexc_core.spice
.include ${root}/benches/include/supplies.inc
.include ${root}/benches/include/core_normal.inc
.include ${root}/benches/include/norton.inc
.include ${root}/benches/include/load.inc
Iin 0 in dc 0 sin(0 0.8m 10k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* one settling period and two captured, 2000 points a period
tran 50n 300u 0 50n
wrdata thd.txt i(vload)
.endc
.end
