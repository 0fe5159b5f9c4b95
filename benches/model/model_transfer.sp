ragexc model bench: the fitted model, same input ramp as the transistors
.param vdd=${vdd}
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}
.include ${root}/benches/include/norton.inc
.include ${root}/benches/include/load.inc
.include ${card}
Ndut in out vmid vdd 0 ragexc_fit
Iin 0 in_source dc 0 pwl(0 0 20u 0 270u -0.85m 1.27m 0.85m)
Vsense in_source in 0

.control
pre_osdi ${osdi}
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 1u 1.27m 0 1u
let v_out = v(out) - v(vmid)
let v_in = v(in) - v(vmid)
wrdata model_transfer.txt i(vsense) i(vload) v_out v_in
.endc
.end
