ragexc idle: quiescent supply current of the whole IP in normal mode
.include $ROOT/cells/ragexc_core.spice
.include $ROOT/cells/ragexc.spice
.include $ROOT/build/logic/ragexc_ctrl.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/ragexc_pins.inc
.include $ROOT/benches/include/norton.inc
.include $ROOT/benches/include/load.inc
Iin 0 in dc 0

* reset until 1 us, clock through 3 us, then everything rests
Vtest_i test_i_s 0 0
Vtest_o test_o_s 0 0
Vrst_n rst_n_s 0 pwl(0 0 1u 0 1.001u {vdd})
Vclk clk_s 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 30)

.control
set num_threads=1
* The supply current is taken from a transient, because a failed operating point
* would silently fall back to one and could leave the logic's latches undecided.
* It includes the 10 uA reference, which the bench draws from the same supply.
tran 10n 30u 0 10n
meas tran idd avg i(vdd) from=20u to=30u
let iq_ua = -idd*1e6
print iq_ua
.endc
.end
