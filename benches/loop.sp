ragexc loop: phase margin of both mirror loops and both assist loops, -8 to +8 mA
* The core is wired here from its blocks, as in ragexc_core, so that each loop can
* be broken by Tian's method: a voltage probe in series (+ on the load side) and a
* current injected into the load side. All probes are 0 V at DC.
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/norton.inc
.include $ROOT/benches/include/load.inc
Iin 0 in dc 0

Xbias iref 0 vbn vbp vbpc xin itest_ref vdd 0 bias
Xinput xin xn xp vmid vbn iref vbp vbpc vdd 0 input_ab
Xhalf_n out xn drive_a load_a drive_an load_an vbn iref vbp vbpc vdd 0 half_n
Xhalf_p out xp drive_b load_b drive_ap load_ap vbn iref vbp vbpc vdd 0 half_p
Xtest in xin out vmid atest itest_ref en_in 0 0 0 0 vdd 0 test_path
Ven_in en_in 0 {vdd}
Ratest atest 0 10meg
CW_OUT out 0 0.3p
CW_XIN xin 0 0.1p

* output forcing for the quiescent points, open until used
Vforce force vmid dc 0
Rforce force out 1e12

* loop probes
* loop a: N-half mirror gate, loop b: P-half mirror gate, an and ap: the assists
Vpa load_a drive_a dc 0 ac 0
Ipa 0 load_a dc 0 ac 0
Vpb load_b drive_b dc 0 ac 0
Ipb 0 load_b dc 0 ac 0
Vpan load_an drive_an dc 0 ac 0
Ipan 0 load_an dc 0 ac 0
Vpap load_ap drive_ap dc 0 ac 0
Ipap 0 load_ap dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* points 0 to 16: every output current from -8 to +8 mA in 1 mA steps, 50 ohm load
* points 17 to 20: quiescent, OUT forced to mid-supply -0.3, -0.15, +0.15, +0.3 V,
* where the far-side assists carry the slope
let offsets = vector(4)*0.15 - 0.3
let offsets[2] = 0.15
let offsets[3] = 0.3
let step = 0
while step < 21
  if step < 17
    let iin = (step - 8) * 1e-4
    alter Iin dc = $&iin
    let point_ma = (step - 8)
    let point_v = 0
  else
    let offset = offsets[step - 17]
    let point_ma = 0
    let point_v = offset
    alter Iin dc = 0
    alter Rload = 1e12
    alter Rforce = 1e-3
    alter Vforce dc = $&offset
  end
  foreach loop a b an ap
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
.endc
.end
