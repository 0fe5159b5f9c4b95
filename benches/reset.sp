ragexc reset: asynchronous reset from test mode with the pad source on
.include $ROOT/cells/ragexc_core.spice
.include $ROOT/cells/ragexc.spice
.include $ROOT/build/logic/ragexc_ctrl.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/ragexc_pins.inc
.include $ROOT/benches/include/norton.inc

* RST_N clears EN_TEST, PARK_IN and EN_SENSE and sets EN_IN within the same fraction of a
* nanosecond, so the input switches overlap briefly while the pad source still drives
* +0.4 mA. The tester takes its 50 ohm load off at 2 us, once tg_sense has closed,
* and puts it back at 3 us, before the reset at 3.5 us.
Iin 0 in dc 0.4m
Vload out load_switch 0
Sload load_switch load_return tester_load 0 tester_switch
Rload load_return vmid 50
Vtester_load tester_load 0 pwl(0 1 2u 1 2.01u 0 3u 0 3.01u 1)
.model tester_switch sw(vt=0.5 vh=0.1 ron=1m roff=1e12)

Vrst_n rst_n_s 0 pwl(0 0 0.5u 0 0.501u {vdd} 3.5u {vdd} 3.501u 0)
Vtest_o test_o_s 0 pwl(0 0 1u 0 1.001u {vdd})
Vtest_i test_i_s 0 pwl(0 0 1u 0 1.001u {vdd})
Vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)

* gear with trtol=1, as in the testmode bench
.option method=gear trtol=1

.control
set num_threads=1
tran 2n 5.5u 0 5n

* normal mode before the test sequence and after the reset
meas tran iout_before avg i(vload) from=0.2u to=0.5u
meas tran iout_after avg i(vload) from=5u to=5.5u
let reset_iout_error_pct = (iout_after/iout_before - 1)*100

* test mode reached before the reset
meas tran en_test_in_test find v(xdut.en_test) at=3.4u
meas tran en_in_in_test find v(xdut.en_in) at=3.4u
let test_mode_reached = (en_test_in_test gt 0.9) & (en_in_in_test lt 0.3)

* the enables after the reset
meas tran en_in_after find v(xdut.en_in) at=4u
meas tran park_after find v(xdut.park_in) at=4u
meas tran en_test_after find v(xdut.en_test) at=4u
meas tran en_sense_after find v(xdut.en_sense) at=4u
let normal_after = (en_in_after gt 0.9) & (park_after lt 0.3) & (en_test_after lt 0.3) & (en_sense_after lt 0.3)

* IN and XIN through the switch-over
meas tran in_max_v max v(in) from=3.4u to=5.5u
meas tran in_min_v min v(in) from=3.4u to=5.5u
meas tran vdd_min_v min v(vdd)
let reset_in_rail_margin_v = min(vdd_min_v - in_max_v, in_min_v)
let xin_offset = v(xdut.xcore.xin) - v(vmid)
meas tran xin_offset_max max xin_offset from=3.4u to=5.5u
meas tran xin_offset_min min xin_offset from=3.4u to=5.5u
let xin_excursion_mv = max(abs(xin_offset_max), abs(xin_offset_min))*1000

* a sequence that did not happen fails the row rather than passing it
if test_mode_reached = 0 | normal_after = 0
  echo "reset: the logic did not reach test mode, or did not return to normal mode"
  let reset_iout_error_pct = 1e3
end
print test_mode_reached normal_after reset_in_rail_margin_v xin_excursion_mv
print iout_before iout_after reset_iout_error_pct
.endc
.end
