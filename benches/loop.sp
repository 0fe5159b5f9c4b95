ragexc loop: phase margin of both mirror loops and both replica loops, -8 to +8 mA
* The core is wired here from its blocks, as in ragexc_core, so that each loop can
* be broken by Tian's method: a voltage probe in series (+ on the load side) and a
* current injected into the load side. All probes are 0 V at DC.
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/norton.inc
.include $ROOT/benches/include/load.inc
Iin 0 in dc 0

Xbias iref 0 vbn vbp vbpc xin itest_ref vdd 0 bias
Xinput xin xn xp vmid vbn iref vbp vbpc vdd 0 input_ab
Xhalf_n out xn drive_a load_a drive_rn load_rn vbn iref vbp vbpc vdd 0 half_n
Xhalf_p out xp drive_b load_b drive_rp load_rp vbn iref vbp vbpc vdd 0 half_p
Xtest in xin out vmid atest itest_ref en_in 0 0 0 0 vdd 0 test_path
Ven_in en_in 0 {vdd}
Ratest atest 0 10meg
CW_OUT out 0 0.3p
CW_XIN xin 0 0.1p

* output forcing for the quiescent points, open until used
Vforce force vmid dc 0
Rforce force out 1e12

* loop probes
* loop a: N-half mirror gate, loop b: P-half mirror gate, rn and rp: the replica
* loops, broken at their second stage's output
Vpa load_a drive_a dc 0 ac 0
Ipa 0 load_a dc 0 ac 0
Vpb load_b drive_b dc 0 ac 0
Ipb 0 load_b dc 0 ac 0
Vprn load_rn drive_rn dc 0 ac 0
Iprn 0 load_rn dc 0 ac 0
Vprp load_rp drive_rp dc 0 ac 0
Iprp 0 load_rp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* points 0 to 16: every output current from -8 to +8 mA in 1 mA steps, 50 ohm load
* points 17 to 20: quiescent, OUT forced to mid-supply -0.3, -0.15, +0.15, +0.3 V,
* the ends of the rout window, where each replica loop's gate is nearest its rail
let offsets = vector(4)*0.15 - 0.3
let offsets[2] = 0.15
let offsets[3] = 0.3
let step = 0
let rail_points_rn = 0
let rail_points_rp = 0
while step < 21
  let iin = 0
  let rload = 50
  let rforce = 1e12
  let offset = 0
  let point_ma = 0
  if step < 17
    let iin = (step - 8) * 1e-4
    let point_ma = (step - 8)
  else
    let offset = offsets[step - 17]
    let rload = 1e12
    let rforce = 1e-3
  end
  let point_v = offset
  set iin = "$&iin"
  set rload = "$&rload"
  set rforce = "$&rforce"
  set offset = "$&offset"

  * Nodesets do not help at the forced points. From the +8 mA point's, the op needed
  * ngspice's transient fallback (tt), and from the point's own the ac runs did
  * (ss_cold). So each forced point runs from scratch, without nodesets.
  if step > 16
    echo > nodesets.inc
    remcirc
    source run_nodesets.sp
  end
  alter Iin dc = $iin
  alter Rload = $rload
  alter Rforce = $rforce
  alter Vforce dc = $offset
  op
  print all > op_nodes.txt

  * Each ac run solves its own operating point, eight per point. From scratch each
  * falls back to gmin stepping on the extracted cells, so the point's operating point
  * comes back as nodesets (benches/include/nodesets.sh) and they converge by Newton,
  * as does the next point's op. The netlist sourced anew has its own source values,
  * which are set again, and the old circuit is removed to keep the memory flat.
  if step < 17
    shell sh $ROOT/benches/include/nodesets.sh
    remcirc
    source run_nodesets.sp
    alter Iin dc = $iin
    alter Rload = $rload
    alter Rforce = $rforce
    alter Vforce dc = $offset
  end

  * A replica loop whose second stage sits within 50 mV of its rail has no gain to
  * judge (the idle half at the peaks). Such a point is printed with the gate's
  * voltage and left out of the margin.
  let gate_n = v(load_rn)
  let gate_p = v(load_rp)
  let supply = v(vdd)
  set loops = ( a b )
  if gate_n < supply - 0.05
    set loops = ( $loops rn )
  else
    echo "loop rn: point $&step ($&point_ma mA, OUT forced $&point_v V) not judged, gate at $&gate_n V, within 50 mV of VDD = $&supply V"
    let rail_points_rn = rail_points_rn + 1
  end
  if gate_p > 0.05
    set loops = ( $loops rp )
  else
    echo "loop rp: point $&step ($&point_ma mA, OUT forced $&point_v V) not judged, gate at $&gate_p V, within 50 mV of VSS"
    let rail_points_rp = rail_points_rp + 1
  end
  foreach loop $loops
    alter vp{$loop} acmag = 1
    ac dec 20 1k 2g
    set voltage_run = $curplot
    alter vp{$loop} acmag = 0
    alter ip{$loop} acmag = 1
    ac dec 20 1k 2g
    set current_run = $curplot
    alter ip{$loop} acmag = 0
    let v1 = {$voltage_run}.v(load_{$loop})
    let i1 = {$voltage_run}.i(vp{$loop})
    let v2 = v(load_{$loop})
    let i2 = i(vp{$loop})
    let gain = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
    let gain_db = db(gain)
    let phase_deg = cph(gain)*180/pi
    * the point, as two constant columns: nominal output current (input times 10)
    * and OUT's forced offset from mid-supply
    let out_ma = gain_db*0 + point_ma
    let out_forced_v = gain_db*0 + point_v
    wrdata loop_{$loop}_{$&step}.txt gain_db phase_deg out_ma out_forced_v
    destroy $voltage_run $current_run
  end
  let step = step + 1
end
print rail_points_rn rail_points_rp
.endc
.end
