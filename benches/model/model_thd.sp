ragexc model bench: the fitted model, sine into 50 ohm
.param vdd=${vdd}
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
.include ${root}/benches/include/norton.inc
.include ${root}/benches/include/load.inc
.include ${card}
Ndut in out vmid vdd 0 ragexc_fit
Iin 0 in dc 0 sin(0 ${amplitude} ${frequency})

.control
pre_osdi ${osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* one settling period and the captured ones, 2000 points a period
tran ${step} ${stop} 0 ${step}
wrdata ${record} i(vload)
.endc
.end
