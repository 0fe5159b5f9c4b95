ragexc transfer: DC current gain over the signal range
.include $ROOT/cells/ragexc_core.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/core_normal.inc
.include $ROOT/benches/include/norton.inc
.include $ROOT/benches/include/load.inc
Iin 0 in dc 0

* The figures are differences of nanoamperes to microamperes on currents up to 8 mA, so
* Newton must settle them far below the default relative tolerance.
.option reltol=1e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* The input range in four segments, 0.05 mA steps. Each segment starts from an
* operating point that comes back as nodesets (benches/include/nodesets.sh), so that its
* points converge by Newton: once a sweep has fallen back to gmin stepping, every later
* point does too, at ten times the time (see the note on the DC sweeps' convergence).
set vsd_pl_min = 10
set vds_nl_min = 10
foreach segment 0 1 2 3
  let first = ($segment - 2) * 0.4m
  let last = first + 0.375m
  if $segment = 3
    let last = 0.8m
  end
  set first = "$&first"
  set last = "$&last"
  alter Iin dc = $first
  op
  print all > op_nodes.txt
  shell sh $ROOT/benches/include/nodesets.sh
  source run_nodesets.sp
  dc Iin $first $last 0.05m
  wrdata transfer_{$segment}.txt i(vload)

  * level-shift tracking at the peaks
  let xn_out = v(xdut.xn) - v(out)
  let xp_out = v(xdut.xp) - v(out)
  let xn_first = xn_out[0]*1000
  let xp_first = xp_out[0]*1000
  let xn_final = xn_out[length(xn_out) - 1]*1000
  let xp_final = xp_out[length(xp_out) - 1]*1000
  if $segment = 0
    set xn_minus_out_at_minus_8ma_mv = "$&xn_first"
    set xp_minus_out_at_minus_8ma_mv = "$&xp_first"
  end
  if $segment = 3
    set xn_minus_out_at_plus_8ma_mv = "$&xn_final"
    set xp_minus_out_at_plus_8ma_mv = "$&xp_final"
  end

  * review case C6: XIN rests at mid-supply with no input, whatever its two sources do
  if $segment = 2
    let xin_zero = (v(xdut.xin)[0] - v(vmid)[0])*1000
    set xin_minus_vmid_mv = "$&xin_zero"
  end

  * review case C3: the turnaround mirrors' output devices keep their VDS over the whole
  * input range, from quiescent to the peaks
  let vsd_pl = v(vdd) - v(xdut.xinput.bp)
  let vds_nl = v(xdut.xinput.bn)
  let vsd_pl_least = vecmin(vsd_pl)
  let vds_nl_least = vecmin(vds_nl)
  let vsd_pl_so_far = $vsd_pl_min
  let vds_nl_so_far = $vds_nl_min
  if vsd_pl_least < vsd_pl_so_far
    set vsd_pl_min = "$&vsd_pl_least"
  end
  if vds_nl_least < vds_nl_so_far
    set vds_nl_min = "$&vds_nl_least"
  end
end
shell sh $ROOT/benches/include/join.sh transfer.txt transfer_0.txt transfer_1.txt transfer_2.txt transfer_3.txt
let turnaround_p_vds_min_mv = $vsd_pl_min*1000
let turnaround_n_vds_min_mv = $vds_nl_min*1000
echo "xn_minus_out_at_minus_8ma_mv = $xn_minus_out_at_minus_8ma_mv"
echo "xn_minus_out_at_plus_8ma_mv = $xn_minus_out_at_plus_8ma_mv"
echo "xp_minus_out_at_minus_8ma_mv = $xp_minus_out_at_minus_8ma_mv"
echo "xp_minus_out_at_plus_8ma_mv = $xp_minus_out_at_plus_8ma_mv"
echo "xin_minus_vmid_mv = $xin_minus_vmid_mv"
print turnaround_p_vds_min_mv turnaround_n_vds_min_mv
.endc
.end
