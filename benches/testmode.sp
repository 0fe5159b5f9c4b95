ragexc testmode: gain read at ATEST in test mode against normal-mode gain, one run
.include $ROOT/cells/ragexc_core.spice
.include $ROOT/cells/ragexc.spice
.include $ROOT/build/logic/ragexc_ctrl.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/ragexc_pins.inc
.include $ROOT/benches/include/norton.inc

* The pad source keeps driving +0.4 mA through test mode, where the park switch
* must take it. The tester's 50 ohm load opens at 4 us, after tg_sense has closed.
Iin 0 in dc 0.4m
Vload out load_switch 0
Sload load_switch load_return tester_load 0 tester_switch
Rload load_return vmid 50
Vtester_load tester_load 0 pwl(0 1 4u 1 4.01u 0)
.model tester_switch sw(vt=0.5 vh=0.1 ron=1m roff=1e12)

* reset until 0.5 us, TEST_O and TEST_I at 3 us, 10 MHz clock throughout. The first
* R phase starts 37 clocks after TEST_O, near 6.7 us, with the test current on since 3.6 us.
Vrst_n rst_n_s 0 pwl(0 0 0.5u 0 0.501u {vdd})
Vtest_o test_o_s 0 pwl(0 0 3u 0 3.001u {vdd})
Vtest_i test_i_s 0 pwl(0 0 3u 0 3.001u {vdd})
Vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

* Gear integration with trtol=1: at the default truncation tolerance ngspice resolved
* flip-flops wrongly at a clock edge, with trapezoidal steps at tt and with gear at
* ff_hot (see the notes on the control logic at transistor level).
.option method=gear trtol=1

.control
set num_threads=1
tran 2n 8.8u 0 5n

* normal mode, the same +0.4 mA input into the load
meas tran iout_normal avg i(vload) from=1.5u to=2.5u
let normal_gain = iout_normal/0.4m

* the first R phase, with the S phase just before it
meas tran phase_r_start when v(phase)=0.9 rise=1 td=4u
let s_from = phase_r_start - 1.2u
let s_to = phase_r_start - 0.2u
let r_from = phase_r_start + 1u
let r_to = phase_r_start + 2u
let reading = v(atest) - v(vmid)
meas tran reading_s avg reading from=$&s_from to=$&s_to
meas tran reading_r avg reading from=$&r_from to=$&r_to
let test_gain = 10*reading_s/reading_r
let test_gain_error_pct = (test_gain/normal_gain - 1)*100

* test-mode operating point and the parked pad
let xp_out = v(xdut.xcore.xp) - v(out)
meas tran out_test_v avg v(out) from=$&s_from to=$&s_to
meas tran xp_minus_out_test_v avg xp_out from=$&s_from to=$&s_to
meas tran in_max_v max v(in)
meas tran in_min_v min v(in)
* review case C1: IN stays inside the rails, parked or connected, while the pad source
* keeps driving; the least distance to either rail over the whole run
meas tran vdd_min_v min v(vdd)
let in_rail_margin_v = min(vdd_min_v - in_max_v, in_min_v)
print in_rail_margin_v
print normal_gain test_gain test_gain_error_pct
.endc
.end
