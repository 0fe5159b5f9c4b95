ragexc testgain: test-mode gain against normal-mode gain from operating points, switches held
* The testmode bench's measurement without its logic and clocks: the enables are held
* by the bench in each state, so a mismatch run of 40 seeds takes seconds.
.include $ROOT/cells/ragexc_core.spice
.include $ROOT/benches/include/supplies.inc
.include $ROOT/benches/include/norton.inc

Xdut vdd 0 vmid iref in out atest en_in park_in en_test en_sense sel_s sel_r ragexc_core
Ratest atest 0 10meg

* enables through 1 k, normal mode to start with
Ven_in en_in_s 0 {vdd}
Ren_in en_in_s en_in 1k
Vpark park_s 0 0
Rpark park_s park_in 1k
Ven_test en_test_s 0 0
Ren_test en_test_s en_test 1k
Ven_sense en_sense_s 0 0
Ren_sense en_sense_s en_sense 1k
Vsel_s sel_s_s 0 0
Rsel_s sel_s_s sel_s 1k
Vsel_r sel_r_s 0 0
Rsel_r sel_r_s sel_r 1k

* the pad source drives +0.4 mA throughout, the tester's 50 ohm load only in normal mode
Iin 0 in dc 0.4m
Vload out out_load 0
Rload out_load vmid 50

.control
set num_threads=1

* normal mode
op
let normal_gain = i(vload)/0.4m
set normal_gain = "$&normal_gain"
let supply = v(vdd)
set supply = "$&supply"

* test mode, S phase: test current in, pad parked, output into R_sense
alter Ven_in dc = 0
alter Vpark dc = $supply
alter Ven_test dc = $supply
alter Ven_sense dc = $supply
alter Rload = 1e12
alter Vsel_s dc = $supply
op
let reading_s = v(atest) - v(vmid)
let xp_out = v(xdut.xp) - v(out)
set reading_s = "$&reading_s"
set xp_out = "$&xp_out"
set out_test = "$&v(out)"

* R phase
alter Vsel_s dc = 0
alter Vsel_r dc = $supply
op
let reading_r = v(atest) - v(vmid)

let normal_gain = $normal_gain
let test_gain = 10*$reading_s/reading_r
let test_gain_error_pct = (test_gain/normal_gain - 1)*100
let xp_minus_out_test_mv = $xp_out*1000
let out_test_v = $out_test
print normal_gain test_gain test_gain_error_pct xp_minus_out_test_mv out_test_v
.endc
.end
