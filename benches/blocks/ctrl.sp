ragexc_ctrl on sky130_fd_sc_hd transistors, test sequence check
* Run from the run folder as: ngspice -b <path>/benches/blocks/ctrl.sp (after make logic).

* corner (a copy for another corner edits these three lines)
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.param supply=1.8
.temp 27

.include ../../build/logic/ragexc_ctrl.spice

* supplies
Vdd vdd 0 {supply}
Vss vss 0 0

* clock and pins through 1 kohm, 1 ns edges
Vclk clk_source 0 PULSE(0 {supply} 50n 1n 1n 49n 100n)
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 263n 0 264n {supply})
Rrst rst_source rst_n 1k
Vtest_i test_i_source 0 PWL(0 0 1013n 0 1014n {supply} 16013n {supply} 16014n 0)
Rtest_i test_i_source test_i 1k
Vtest_o test_o_source 0 PWL(0 0 1013n 0 1014n {supply} 16013n {supply} 16014n 0)
Rtest_o test_o_source test_o 1k

Xctrl clk rst_n test_i test_o en_in park_in en_test en_sense sel_s sel_r phase vdd vss ragexc_ctrl

* next-stage loads
Cen_in en_in 0 20f
Cpark_in park_in 0 20f
Cen_test en_test 0 20f
Cen_sense en_sense 0 20f
Csel_s sel_s 0 20f
Csel_r sel_r 0 20f
Cphase phase 0 20f

* With trapezoidal integration at the default trtol, one flip-flop took a wrong value
* at a clock edge (SEL_S one clock early), so gear integration is used; at ff_hot gear
* alone still miscounted the phases, and trtol=1 cures that.
.option method=gear trtol=1
.tran 5n 18.5u

.control
set num_threads=1
save vdd en_in park_in en_test en_sense sel_s sel_r phase
run
let failures = 0

let vsupply = v(vdd)[0]
let vlow = 0.1 * vsupply
let vhalf = 0.5 * vsupply
let vhigh = 0.9 * vsupply

* hazards on the full waveforms
* A gate above 10% of the supply counts as on, and one below 90% as not fully on, so
* partly driven gates count against every rule.
let both_inputs = (v(en_in) gt vlow) * (v(en_test) gt vlow)
let input_open = (v(en_in) lt vhigh) * (v(park_in) lt vhigh)
let both_selects = (v(sel_s) gt vlow) * (v(sel_r) gt vlow)
let select_unsensed = ((v(sel_s) gt vlow) + (v(sel_r) gt vlow)) * (v(en_sense) lt vhigh)
let hazard = vecmax(both_inputs)
if hazard > 0
  echo "FAIL EN_IN and EN_TEST on together"
  let failures = failures + 1
end
let hazard = vecmax(input_open)
if hazard > 0
  echo "FAIL IN neither connected nor parked"
  let failures = failures + 1
end
let hazard = vecmax(both_selects)
if hazard > 0
  echo "FAIL SEL_S and SEL_R on together"
  let failures = failures + 1
end
let hazard = vecmax(select_unsensed)
if hazard > 0
  echo "FAIL SEL_S or SEL_R on without EN_SENSE"
  let failures = failures + 1
end

* outputs sampled 60 ns after each rising clock edge
* Vectors made with let belong to one plot, so counts cross plots as variables.
set failures = "$&failures"
linearize vdd en_in park_in en_test en_sense sel_s sel_r phase
let failures = $failures
let vhalf = 0.5 * vdd[0]
let clocks = 184
let time_step = 5n
let first_sample = 110n
let clock_period = 100n

let count_s = 0
let count_r = 0
let count_test = 0
let previous_in = 1
let previous_park = 0
let previous_test = 0
let previous_sense = 0
let previous_s = 0
let previous_r = 0
let previous_phase = 0
let since_input_step = 100
let select_length = 0
let idle_length = 100
let cycle = 0
while cycle < clocks
  let index = floor((first_sample + cycle * clock_period) / time_step + 0.5)
  let bit_in = en_in[index] gt vhalf
  let bit_park = park_in[index] gt vhalf
  let bit_test = en_test[index] gt vhalf
  let bit_sense = en_sense[index] gt vhalf
  let bit_s = sel_s[index] gt vhalf
  let bit_r = sel_r[index] gt vhalf
  let bit_phase = phase[index] gt vhalf
  let sample_time = first_sample + cycle * clock_period
  let fail = 0

  * input path: legal codes, one output per step, two clocks per step
  let code = 4 * bit_in + 2 * bit_park + bit_test
  if (code eq 0) + (code eq 1) + (code eq 5) + (code eq 7) > 0
    echo "FAIL input code $&code at $&sample_time"
    let fail = 1
  end
  let moved = abs(bit_in - previous_in) + abs(bit_park - previous_park) + abs(bit_test - previous_test)
  if moved > 1
    echo "FAIL $&moved input outputs moved at once at $&sample_time"
    let fail = 1
  end
  if (moved eq 1) * (since_input_step lt 2) > 0
    echo "FAIL input step $&since_input_step clock after the last at $&sample_time"
    let fail = 1
  end
  if moved > 0
    let since_input_step = 1
  else
    let since_input_step = since_input_step + 1
  end

  * selects and PHASE
  let rise_s = bit_s * (1 - previous_s)
  let rise_r = bit_r * (1 - previous_r)
  let rise_phase = bit_phase * (1 - previous_phase)
  let fall_phase = (1 - bit_phase) * previous_phase
  if (rise_s + rise_r) * (1 - previous_sense) > 0
    echo "FAIL select rose in the clock EN_SENSE rose at $&sample_time"
    let fail = 1
  end
  if (1 - bit_sense) * previous_sense * (previous_s + previous_r) > 0
    echo "FAIL EN_SENSE fell in the clock a select fell at $&sample_time"
    let fail = 1
  end
  if rise_r * (1 - previous_test) > 0
    echo "FAIL R phase without test current at $&sample_time"
    let fail = 1
  end
  if bit_s * bit_phase + bit_r * (1 - bit_phase) + (1 - bit_sense) * bit_phase > 0
    echo "FAIL PHASE wrong at $&sample_time"
    let fail = 1
  end
  if abs(rise_phase - rise_r) + fall_phase * (bit_r + previous_r) > 0
    echo "FAIL PHASE edge not at an R phase at $&sample_time"
    let fail = 1
  end
  if bit_phase * previous_phase * (1 - bit_r) * (1 - previous_r) > 0
    echo "FAIL PHASE held past the idle clock at $&sample_time"
    let fail = 1
  end
  if bit_s + bit_r > 0
    if rise_s + rise_r > 0
      if idle_length < 1
        echo "FAIL no idle clock before a phase at $&sample_time"
        let fail = 1
      end
      let select_length = 1
      let count_s = count_s + rise_s
      let count_r = count_r + rise_r
    else
      let select_length = select_length + 1
    end
    let idle_length = 0
  else
    if (previous_s + previous_r > 0) * (select_length ne 32) > 0
      echo "FAIL phase of $&select_length clocks ending at $&sample_time"
      let fail = 1
    end
    let idle_length = idle_length + 1
  end
  let count_test = count_test + bit_test * (1 - previous_test)

  * reset state while RST_N is low
  if (sample_time lt 263n) * ((code ne 4) + bit_sense + bit_s + bit_r + bit_phase) > 0
    echo "FAIL reset state at $&sample_time"
    let fail = 1
  end

  let failures = failures + fail
  let previous_in = bit_in
  let previous_park = bit_park
  let previous_test = bit_test
  let previous_sense = bit_sense
  let previous_s = bit_s
  let previous_r = bit_r
  let previous_phase = bit_phase
  let cycle = cycle + 1
end

* expected run: three S phases, two R phases, back in normal mode at the end
if (count_s ne 3) + (count_r ne 2) + (count_test ne 1) > 0
  echo "FAIL $&count_s S phases, $&count_r R phases, $&count_test test-current starts"
  let failures = failures + 1
end
if (code ne 4) + bit_sense + bit_s + bit_r + bit_phase > 0
  echo "FAIL not back in normal mode at the end"
  let failures = failures + 1
end

* edge times at half supply
set failures = "$&failures"
set count_s = "$&count_s"
set count_r = "$&count_r"
setplot tran1
let failures = $failures
let count_s = $count_s
let count_r = $count_r
compose expected_edges values 1 1 1 1 $count_s $count_r $count_r
let edges = 0
let signal = 0
foreach name en_in park_in en_test en_sense sel_s sel_r phase
  let expected = expected_edges[signal]
  let signal = signal + 1
  foreach direction rise fall
    let number = 1
    while number le expected
      let edge_time = -1
      meas tran edge_time when v($name)=$&vhalf $direction=$&number
      if edge_time < 0
        echo "FAIL no $direction $&number of $name"
        let failures = failures + 1
      else
        echo "edge $name $direction $&number $&edge_time"
        let edges = edges + 1
      end
      let number = number + 1
    end
  end
end

* input switch gaps
let gap_park_in = -1
let gap_in_test = -1
let gap_test_in = -1
let gap_in_park = -1
let gap_select_sense = -1
meas tran gap_park_in trig v(park_in) val=$&vhalf rise=1 targ v(en_in) val=$&vhalf fall=1
meas tran gap_in_test trig v(en_in) val=$&vhalf fall=1 targ v(en_test) val=$&vhalf rise=1
meas tran gap_test_in trig v(en_test) val=$&vhalf fall=1 targ v(en_in) val=$&vhalf rise=1
meas tran gap_in_park trig v(en_in) val=$&vhalf rise=1 targ v(park_in) val=$&vhalf fall=1
meas tran gap_select_sense trig v(sel_s) val=$&vhalf fall=$&count_s targ v(en_sense) val=$&vhalf fall=1
echo "gaps: PARK_IN to EN_IN $&gap_park_in, EN_IN to EN_TEST $&gap_in_test, EN_TEST to EN_IN $&gap_test_in, EN_IN to PARK_IN $&gap_in_park, SEL_S to EN_SENSE $&gap_select_sense"
if (gap_park_in lt 150n) + (gap_in_test lt 150n) + (gap_test_in lt 150n) + (gap_in_park lt 150n) > 0
  echo "FAIL input step closer than two clocks"
  let failures = failures + 1
end
if gap_select_sense < 50n
  echo "FAIL EN_SENSE opened less than a clock after the last select"
  let failures = failures + 1
end

echo "ctrl: vdd $&vsupply, $&count_s S phases, $&count_r R phases, $&edges edges, failures $&failures"
if failures > 0
  quit 1
end
quit 0
.endc

.end
