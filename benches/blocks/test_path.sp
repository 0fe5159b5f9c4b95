test_path unit testbench

* logic output stage, as in sky130_fd_sc_hd__inv_1
.subckt logic_driver A Y VDD VSS
xn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.189 as=0.189 pd=1.88 ps=1.88
xp Y A VDD VDD sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends logic_driver

* supplies
vsupply VDD 0 {vdd}
vmid VMID 0 {vdd/2}
vhigh LOGIC_HIGH 0 {vdd}

* test mode: IN parked, tg_sense and R_sense carry 4 mA, ATEST reads S then R
* XIN is held at mid-supply, where the input stage keeps it.
iout_test 0 OUT_TEST 4m
iref_test 0 REF_TEST 0.4m
iin_test 0 IN_TEST 0.8m
vxin_test XIN_TEST 0 {vdd/2}
vsel_s SEL_S_TEST 0 {vdd}
vsel_r SEL_R_TEST 0 0
rtester ATEST_TEST 0 1g
ctester ATEST_TEST 0 10p
xtest IN_TEST XIN_TEST OUT_TEST VMID ATEST_TEST REF_TEST 0 LOGIC_HIGH LOGIC_HIGH
+ SEL_S_TEST SEL_R_TEST VDD 0 test_path

* normal mode: tg_in on, park and tg_sense off
iin_normal 0 IN_NORMAL 0.8m
vxin_normal XIN_NORMAL 0 {vdd/2}
vout_normal OUT_NORMAL 0 dc {vdd/2} ac 1
rtester_normal ATEST_NORMAL 0 1g
xnormal IN_NORMAL XIN_NORMAL OUT_NORMAL VMID ATEST_NORMAL REF_NORMAL LOGIC_HIGH 0 0
+ 0 0 VDD 0 test_path

* switching: EN_IN, PARK_IN, EN_SENSE and SEL_S step at once from a logic cell
* output. IN has the pad's Norton source, so with both input switches on it
* only joins XIN and VMID, which sit at the same level.
vstep STEP_IN 0 pulse({vdd} 0 50n 0.1n 0.1n 200n 10u)
xdriver STEP_IN STEP VDD 0 logic_driver
rnorton_edge IN_EDGE VMID 1meg
cnorton_edge IN_EDGE 0 2p
vxin_edge XIN_EDGE 0 {vdd/2}
vout_edge OUT_EDGE 0 {vdd/2+0.26}
iref_edge 0 REF_EDGE 0.4m
ctester_edge ATEST_EDGE 0 10p
xedge IN_EDGE XIN_EDGE OUT_EDGE VMID ATEST_EDGE REF_EDGE STEP STEP STEP STEP 0
+ VDD 0 test_path

.control
set num_threads=1
save v(VDD) v(VMID) v(IN_TEST) v(XIN_TEST) v(OUT_TEST) v(xtest.sense) v(REF_TEST) v(ATEST_TEST)
+ i(vxin_test) v(IN_NORMAL) v(XIN_NORMAL) i(vxin_normal) i(vout_normal) v(STEP)
+ v(xedge.sense_gate) v(xedge.in_gate_n) v(xedge.in_gate_p) v(xedge.park_gate_p)
+ v(xedge.select_s) v(xedge.select_s_b) i(vout_edge)

* The readings differ by microvolts, so the operating points are solved tighter
* than the default tolerance.
option reltol=1e-7 vntol=1e-10 abstol=1e-15

* +0.8 mA into IN, ATEST on S
op
let supply = v(VDD)
let mid = v(VMID)
set supply = "$&supply"
set mid = "$&mid"
let r_tg_sense = (v(OUT_TEST) - v(xtest.sense)) / 4m
let r_sense = (v(xtest.sense) - v(VMID)) / 4m
let r_ref = (v(REF_TEST) - v(VMID)) / 0.4m
let ratio_ref_sense = r_ref / r_sense
let r_park_pos = (v(IN_TEST) - v(VMID)) / 0.8m
let r_in_pos = (v(IN_NORMAL) - v(XIN_NORMAL)) / 0.8m
echo "tg_sense_ohm = $&r_tg_sense"
echo "r_sense_ohm = $&r_sense"
echo "r_ref_ohm = $&r_ref"
echo "ratio_ref_sense = $&ratio_ref_sense"
let atest_sense = v(ATEST_TEST) - v(VMID)

* -0.8 mA into IN, ATEST on R
alter iin_test dc = -0.8m
alter iin_normal dc = -0.8m
alter vsel_s dc = 0
alter vsel_r dc = $supply
op
let atest_ref = v(ATEST_TEST) - v(VMID)
let reading_error = 100 * (op1.atest_sense / atest_ref - 1)
echo "reading_error_pct = $&reading_error"
let r_park_neg = (v(IN_TEST) - v(VMID)) / -0.8m
let r_in_neg = (v(IN_NORMAL) - v(XIN_NORMAL)) / -0.8m

* the larger of the two directions
let r_park = (op1.r_park_pos + r_park_neg + abs(op1.r_park_pos - r_park_neg)) / 2
let r_in = (op1.r_in_pos + r_in_neg + abs(op1.r_in_pos - r_in_neg)) / 2
echo "tg_in_ohm = $&r_in"
echo "park_ohm = $&r_park"
let r_in_pos_ohm = op1.r_in_pos
echo "tg_in_pos_ohm = $&r_in_pos_ohm"
echo "tg_in_neg_ohm = $&r_in_neg"
alter iin_test dc = 0
alter iin_normal dc = 0

* tg_r off with the reference leg idle, reading S
alter vsel_s dc = $supply
alter vsel_r dc = 0
alter iref_test dc = 0
op
let crosstalk = 1e6 * abs(v(ATEST_TEST) - v(VMID) - op1.atest_sense)
echo "atest_crosstalk_uv = $&crosstalk"
alter iref_test dc = 0.4m

option reltol=1e-3 vntol=1e-6 abstol=1e-12

* tg_in off, XIN up to 0.2 V either side of mid with IN parked
let xin_low = $mid - 0.2
let xin_high = $mid + 0.2
dc vxin_test $&xin_low $&xin_high 0.02
let leak_tg_in = 1e9 * vecmax(abs(i(vxin_test)))
echo "tg_in_leak_na = $&leak_tg_in"

* normal mode, park off, IN and XIN together up to 0.3 V either side of mid
* This takes in every junction on IN and XIN, of both switches.
let in_low = $mid - 0.3
let in_high = $mid + 0.3
dc vxin_normal $&in_low $&in_high 0.02
let leak_input = 1e9 * vecmax(abs(i(vxin_normal)))
echo "input_leak_na = $&leak_input"

* tg_sense off across the output swing
let out_high = $supply - 0.2
dc vout_normal 0.2 $&out_high 0.02
let leak_tg_sense = 1e9 * vecmax(abs(i(vout_normal)))
let slope_tg_sense = 1e9 * vecmax(abs(deriv(i(vout_normal))))
echo "tg_sense_leak_na = $&leak_tg_sense"
echo "tg_sense_slope_na_per_v = $&slope_tg_sense"

* tg_sense off within 0.3 V of mid
let window_low = $mid - 0.3
let window_high = $mid + 0.3
dc vout_normal $&window_low $&window_high 0.01
let slope_window = 1e9 * vecmax(abs(deriv(i(vout_normal))))
echo "tg_sense_window_slope_na_per_v = $&slope_window"

* off capacitance on OUT at mid
ac lin 1 1meg 1meg
let c_out_off = 1e15 * abs(imag(i(vout_normal))) / (2 * pi * 1meg)
echo "tg_sense_cout_ff = $&c_out_off"

* switch edges
tran 0.5n 400n
let v10 = 0.1 * $supply
let v50 = 0.5 * $supply
let v90 = 0.9 * $supply
meas tran sense_on_fall_s trig v(xedge.sense_gate) val=$&v90 fall=1 targ v(xedge.sense_gate) val=$&v10 fall=1
meas tran sense_off_rise_s trig v(xedge.sense_gate) val=$&v10 rise=1 targ v(xedge.sense_gate) val=$&v90 rise=1
meas tran sense_on_delay_s trig v(STEP) val=$&v50 rise=1 targ v(xedge.sense_gate) val=$&v50 fall=1
meas tran in_n_rise_s trig v(xedge.in_gate_n) val=$&v10 rise=1 targ v(xedge.in_gate_n) val=$&v90 rise=1
meas tran in_n_fall_s trig v(xedge.in_gate_n) val=$&v90 fall=1 targ v(xedge.in_gate_n) val=$&v10 fall=1
meas tran in_p_fall_s trig v(xedge.in_gate_p) val=$&v90 fall=1 targ v(xedge.in_gate_p) val=$&v10 fall=1
meas tran in_p_rise_s trig v(xedge.in_gate_p) val=$&v10 rise=1 targ v(xedge.in_gate_p) val=$&v90 rise=1
meas tran park_p_fall_s trig v(xedge.park_gate_p) val=$&v90 fall=1 targ v(xedge.park_gate_p) val=$&v10 fall=1
meas tran park_p_rise_s trig v(xedge.park_gate_p) val=$&v10 rise=1 targ v(xedge.park_gate_p) val=$&v90 rise=1
meas tran tap_p_fall_s trig v(xedge.select_s_b) val=$&v90 fall=1 targ v(xedge.select_s_b) val=$&v10 fall=1
meas tran tap_n_rise_s trig v(xedge.select_s) val=$&v10 rise=1 targ v(xedge.select_s) val=$&v90 rise=1
let sense_current = -i(vout_edge)
meas tran sense_current_a find sense_current at=200n
let i10 = 0.1 * sense_current_a
let i90 = 0.9 * sense_current_a
meas tran sense_current_rise_s trig sense_current val=$&i10 rise=1 targ sense_current val=$&i90 rise=1
let sense_on_fall_ns = 1e9 * sense_on_fall_s
echo "sense_gate_fall_ns = $&sense_on_fall_ns"
let sense_off_rise_ns = 1e9 * sense_off_rise_s
echo "sense_gate_rise_ns = $&sense_off_rise_ns"
let sense_current_rise_ns = 1e9 * sense_current_rise_s
echo "sense_current_rise_ns = $&sense_current_rise_ns"
let sense_on_delay_ns = 1e9 * sense_on_delay_s
echo "sense_delay_ns = $&sense_on_delay_ns"
let in_n_rise_ns = 1e9 * in_n_rise_s
echo "in_gate_n_rise_ns = $&in_n_rise_ns"
let in_n_fall_ns = 1e9 * in_n_fall_s
echo "in_gate_n_fall_ns = $&in_n_fall_ns"
let in_p_fall_ns = 1e9 * in_p_fall_s
echo "in_gate_p_fall_ns = $&in_p_fall_ns"
let in_p_rise_ns = 1e9 * in_p_rise_s
echo "in_gate_p_rise_ns = $&in_p_rise_ns"
let park_p_fall_ns = 1e9 * park_p_fall_s
echo "park_gate_p_fall_ns = $&park_p_fall_ns"
let park_p_rise_ns = 1e9 * park_p_rise_s
echo "park_gate_p_rise_ns = $&park_p_rise_ns"
let tap_p_fall_ns = 1e9 * tap_p_fall_s
echo "tap_gate_p_fall_ns = $&tap_p_fall_ns"
let tap_n_rise_ns = 1e9 * tap_n_rise_s
echo "tap_gate_n_rise_ns = $&tap_n_rise_ns"
.endc

.end
