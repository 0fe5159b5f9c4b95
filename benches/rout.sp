ragexc rout: output impedance at quiescent across mid-supply +-0.3 V
.include $ROOT/cells/ragexc_core.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/core_normal.inc
.include $ROOT/benches/include/norton.inc
Iin 0 in dc 0

* OUT held by the bench at mid-supply plus the swept offset, in place of the load
Vforce out vmid 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* 5 mV steps over the window
dc Vforce -0.3 0.3 0.005

* each follower gate's distance from its rail, printed at the least point and both ends
let gate_n_headroom = v(vdd) - v(xdut.g_n)
let gate_p_headroom = v(xdut.g_p)

* each replica's drain-source voltage less its follower's, which the replica fold
* must hold near zero across the window
let vds_n_follower = v(xdut.xhalf_n.dn) - v(xdut.xn)
let vds_n_replica = v(xdut.xhalf_n.dn_replica) - v(out)
let vsd_p_follower = v(xdut.xp) - v(xdut.xhalf_p.dp)
let vsd_p_replica = v(out) - v(xdut.xhalf_p.dp_replica)
let replica_n_vds_error = vds_n_replica - vds_n_follower
let replica_p_vds_error = vsd_p_replica - vsd_p_follower
wrdata rout.txt i(vforce) gate_n_headroom gate_p_headroom vds_n_follower replica_n_vds_error vsd_p_follower replica_p_vds_error

* tracking of each half over the window, for the far-side handovers
let xn_out = v(xdut.xn) - v(out)
let xp_out = v(xdut.xp) - v(out)
meas dc xn_out_low find xn_out at=-0.3
meas dc xn_out_mid find xn_out at=0
meas dc xn_out_high find xn_out at=0.3
meas dc xp_out_low find xp_out at=-0.3
meas dc xp_out_mid find xp_out at=0
meas dc xp_out_high find xp_out at=0.3
.endc
.end
