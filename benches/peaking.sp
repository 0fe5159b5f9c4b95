ragexc peaking: closed-loop gain's peak over its 1 kHz value, -8 to +8 mA
.include $ROOT/cells/ragexc_core.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/core_normal.inc
.include $ROOT/benches/include/norton.inc
.include $ROOT/benches/include/load.inc
Iin 0 in dc 0 ac 1

.control
set num_threads=1
option numdgt=7

* points 0 to 16: input -0.8 to +0.8 mA in 0.1 mA steps, output about -8 to +8 mA
let peaking_db = -1e9
let peaking_out_ma = 0
let peaking_freq_mhz = 0
let failures = 0
let last_out_ma = -1e9
let step = 0
while step < 17
  let iin = (step - 8) * 1e-4
  alter Iin dc = $&iin

  * stale values from the previous point must not pass the checks below
  let out_ma = 1e9
  let gain_low_db = -1e9
  let points = 0
  op
  set op_run = $curplot
  ac dec 40 1k 1g
  set ac_run = $curplot
  setplot const
  let out_ma = {$op_run}.i(vload)*1000
  let gain_db = db({$ac_run}.i(vload))
  let frequency_hz = real({$ac_run}.frequency)
  let points = length(frequency_hz)
  let gain_low_db = gain_db[0]
  let first_hz = frequency_hz[0]

  * every analysis must have run: a new output current that rises with the input,
  * the whole sweep from 1 kHz, and a gain near 10 A/A at 1 kHz
  if points < 241
    let failures = failures + 1
  end
  if abs(first_hz - 1e3) > 1
    let failures = failures + 1
  end
  if abs(out_ma) > 10
    let failures = failures + 1
  end
  if out_ma <= last_out_ma
    let failures = failures + 1
  end
  if abs(gain_low_db - 20) > 3
    let failures = failures + 1
  end
  let last_out_ma = out_ma

  let peak_db = vecmax(gain_db) - gain_low_db
  let at_peak = gain_db ge (vecmax(gain_db) - 1e-9)
  let peak_hz = vecmax(frequency_hz * at_peak)
  echo point $&step output $&out_ma mA peak $&peak_db dB at $&peak_hz Hz
  if peak_db > peaking_db
    let peaking_db = peak_db
    let peaking_out_ma = out_ma
    let peaking_freq_mhz = peak_hz/1e6
  end
  destroy $op_run $ac_run
  let step = step + 1
end

* a point that did not run fails the row
if failures > 0
  let peaking_db = 1e3
end
print peaking_db peaking_out_ma peaking_freq_mhz failures
.endc
.end
