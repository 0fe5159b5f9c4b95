ragexc function: whole IP, 10 kHz 0.8 mA peak input into 50 ohm to mid-supply
.include $ROOT/cells/ragexc_core.spice
.include $ROOT/cells/ragexc.spice
.include $ROOT/build/logic/ragexc_ctrl.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/ragexc_pins.inc
.include $ROOT/benches/include/norton.inc
.include $ROOT/benches/include/load.inc
Iin 0 in dc 0 sin(0 0.8m 10k 5u)

* normal mode: reset until 1 us, test pins low
* The clock runs through reset and the synchronisers, then rests, because normal
* mode needs no clock and 2000 idle cycles would only slow the run.
Vtest_i test_i_s 0 0
Vtest_o test_o_s 0 0
Vrst_n rst_n_s 0 pwl(0 0 1u 0 1.001u {vdd})
Vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 30)

* Gear integration with trtol=1: at the default truncation tolerance ngspice resolved
* flip-flops wrongly at a clock edge, with trapezoidal steps at tt and with gear at
* ff_hot (see the notes on the control logic at transistor level).
.option method=gear trtol=1

.control
set num_threads=1
tran 100n 205u 0 100n
meas tran iout_max max i(vload) from=105u to=205u
meas tran iout_min min i(vload) from=105u to=205u
let iout_amplitude_ma = (iout_max - iout_min)/2*1000
let iout_offset_ua = (iout_max + iout_min)/2*1e6
print iout_amplitude_ma iout_offset_ua
.endc
.end
