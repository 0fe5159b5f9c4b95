ragexc transfer: DC current gain over the signal range
.include $ROOT/cells/ragexc_core.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/core_normal.inc
.include $ROOT/benches/include/norton.inc
.include $ROOT/benches/include/load.inc
Iin 0 in dc 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
dc Iin -0.8m 0.8m 0.05m
wrdata transfer.txt i(vload)

* level-shift tracking at the peaks
let xn_out = v(xdut.xn) - v(out)
let xp_out = v(xdut.xp) - v(out)
meas dc xn_out_neg find xn_out at=-0.8m
meas dc xn_out_pos find xn_out at=0.8m
meas dc xp_out_neg find xp_out at=-0.8m
meas dc xp_out_pos find xp_out at=0.8m
let xn_minus_out_at_minus_8ma_mv = xn_out_neg*1000
let xn_minus_out_at_plus_8ma_mv = xn_out_pos*1000
let xp_minus_out_at_minus_8ma_mv = xp_out_neg*1000
let xp_minus_out_at_plus_8ma_mv = xp_out_pos*1000
print xn_minus_out_at_minus_8ma_mv xn_minus_out_at_plus_8ma_mv
print xp_minus_out_at_minus_8ma_mv xp_minus_out_at_plus_8ma_mv

* review case C6: XIN rests at mid-supply with no input, whatever its two sources do
let xin_vmid = v(xdut.xin) - v(vmid)
meas dc xin_vmid_zero find xin_vmid at=0
let xin_minus_vmid_mv = xin_vmid_zero*1000
print xin_minus_vmid_mv

* review case C3: the turnaround mirrors' output devices keep their VDS over the whole
* input range, from quiescent to the peaks
let vsd_pl = v(vdd) - v(xdut.xinput.bp)
let vds_nl = v(xdut.xinput.bn)
meas dc vsd_pl_min min vsd_pl
meas dc vds_nl_min min vds_nl
let turnaround_p_vds_min_mv = vsd_pl_min*1000
let turnaround_n_vds_min_mv = vds_nl_min*1000
print turnaround_p_vds_min_mv turnaround_n_vds_min_mv
.endc
.end
