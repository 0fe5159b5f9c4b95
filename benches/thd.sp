ragexc thd: 10 kHz sine at 8 mA and 4 mA peak into 50 ohm
.include $ROOT/cells/ragexc_core.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/core_normal.inc
.include $ROOT/benches/include/norton.inc
.include $ROOT/benches/include/load.inc
Iin 0 in dc 0 sin(0 0.8m 10k)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* one settling period and two captured, 2000 points a period
tran 50n 300u 0 50n
wrdata thd_8ma.txt i(vload)

alter @Iin[sin] = [ 0 0.4m 10k ]
tran 50n 300u 0 50n
wrdata thd_4ma.txt i(vload)
.endc
.end
