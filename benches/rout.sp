ragexc rout: output impedance at quiescent across mid-supply +-0.3 V
.include $ROOT/cells/ragexc_core.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/core_normal.inc
.include $ROOT/benches/include/norton.inc
Iin 0 in dc 0

* OUT held by the bench at mid-supply plus the swept offset, in place of the load
Vforce out vmid 0

* The source current is the figure, a few uA that move by nanoamperes over a step, so
* Newton must settle it far below the default relative tolerance.
.option reltol=1e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* The window in six segments, 5 mV steps. Each segment starts from an operating point
* that comes back as nodesets (benches/include/nodesets.sh), so that its points converge
* by Newton: once a sweep has fallen back to gmin stepping, every later point does too,
* at ten times the time (see the note on the DC sweeps' convergence).
foreach segment 0 1 2 3 4 5
  let first = ($segment - 3) / 10
  let last = first + 0.0975
  if $segment = 5
    let last = 0.3
  end
  set first = "$&first"
  set last = "$&last"
  alter Vforce dc = $first
  op
  print all > op_nodes.txt
  shell sh $ROOT/benches/include/nodesets.sh
  source run_nodesets.sp
  dc Vforce $first $last 0.005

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
  wrdata rout_{$segment}.txt i(vforce) gate_n_headroom gate_p_headroom vds_n_follower replica_n_vds_error vsd_p_follower replica_p_vds_error

  * tracking of each half at both ends and the middle of the window
  let xn_out = v(xdut.xn) - v(out)
  let xp_out = v(xdut.xp) - v(out)
  let xn_first = xn_out[0]
  let xp_first = xp_out[0]
  let xn_final = xn_out[length(xn_out) - 1]
  let xp_final = xp_out[length(xp_out) - 1]
  if $segment = 0
    set xn_out_low = "$&xn_first"
    set xp_out_low = "$&xp_first"
  end
  if $segment = 3
    set xn_out_mid = "$&xn_first"
    set xp_out_mid = "$&xp_first"
  end
  if $segment = 5
    set xn_out_high = "$&xn_final"
    set xp_out_high = "$&xp_final"
  end
end
shell sh $ROOT/benches/include/join.sh rout.txt rout_0.txt rout_1.txt rout_2.txt rout_3.txt rout_4.txt rout_5.txt
echo "xn_out_low = $xn_out_low"
echo "xn_out_mid = $xn_out_mid"
echo "xn_out_high = $xn_out_high"
echo "xp_out_low = $xp_out_low"
echo "xp_out_mid = $xp_out_mid"
echo "xp_out_high = $xp_out_high"
.endc
.end
