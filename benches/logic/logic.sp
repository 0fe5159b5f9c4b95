ragexc logic bench: ragexc_ctrl in d_cosim around the behavioural model, test path as switches
* Run by scripts/logic_bench.sh in the run folder, which holds ragexc_ctrl.vvp and a
* .spiceinit that loads ragexc.osdi.

* The test path is made of ideal switch and resistor models, not the kit's transistor
* cell: tg_in, the park switch, tg_sense and the ATEST taps are sw models at the logic
* threshold, R_sense is ten 500 ohm units and R_ref one, and the two test legs are
* current sources that follow EN_TEST. The stage itself is the Verilog-A model.

.param vdd=1.8
.param itest=0.4m
.param runit=500

* supplies
Vdd vdd 0 {vdd}
Vmid vmid 0 {vdd/2}

* pins: 10 MHz clock, pin edges 30 ns before a rising clock edge
* RST_N at start and again from full test mode at 70.02 us
* TEST_O then TEST_I, TEST_O released in an R phase
* TEST_I then TEST_O, TEST_I released in an S phase and TEST_O in an idle clock
* TEST_O then TEST_I, TEST_I released in an R phase and TEST_O in an S phase
* TEST_I then TEST_O, TEST_I released in an idle clock and raised again, then reset
* TEST_I then TEST_O, TEST_I released so that its synchroniser falls just before the
* idle clock that chooses the next phase, TEST_O released in the phase that follows
Vclk clk 0 pulse(0 {vdd} 50n 1n 1n 49n 100n)
Vrst_n rst_n 0 pwl(0 0 1.02u 0 1.021u {vdd} 70.02u {vdd} 70.021u 0 70.52u 0 70.521u {vdd})
Vtest_o test_o 0 pwl(0 0 4.02u 0 4.021u {vdd} 15.02u {vdd} 15.021u 0
+ 21.02u 0 21.021u {vdd} 34.52u {vdd} 34.521u 0
+ 40.02u 0 40.021u {vdd} 48.02u {vdd} 48.021u 0
+ 56.02u 0 56.021u {vdd} 73.02u {vdd} 73.021u 0
+ 78.02u 0 78.021u {vdd} 83.02u {vdd} 83.021u 0)
Vtest_i test_i 0 pwl(0 0 5.02u 0 5.021u {vdd} 18.02u {vdd} 18.021u 0
+ 20.02u 0 20.021u {vdd} 29.02u {vdd} 29.021u 0
+ 42.02u 0 42.021u {vdd} 45.02u {vdd} 45.021u 0
+ 55.02u 0 55.021u {vdd} 62.92u {vdd} 62.921u 0
+ 64.02u 0 64.021u {vdd} 73.02u {vdd} 73.021u 0
+ 77.02u 0 77.021u {vdd} 81.42u {vdd} 81.421u 0)

* control logic, RTL in Icarus
apins [clk rst_n test_i test_o] [clk_d rst_n_d test_i_d test_o_d] pin_bridge
.model pin_bridge adc_bridge in_low=0.9 in_high=0.9
actrl [clk_d rst_n_d test_i_d test_o_d]
+ [en_in_d park_in_d en_test_d en_sense_d sel_s_d sel_r_d phase_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["ragexc_ctrl.vvp"]
aenables [en_in_d park_in_d en_test_d en_sense_d sel_s_d sel_r_d phase_d]
+ [en_in park_in en_test en_sense sel_s sel_r phase] enable_bridge
.model enable_bridge dac_bridge out_low=0 out_high=1.8 t_rise=1n t_fall=1n

* stage
Nstage xin out vmid vdd 0 stage
.model stage ragexc_model

* pad source, Norton, +0.4 mA into IN
* It is turned on at 0.3 us, once the reset has reached the switches, because the
* enables start low at the operating point.
Iin 0 in pwl(0 0 0.3u 0 0.31u 0.4m)
Rnorton in vmid 1meg
Cnorton in vmid 2p

* tg_in and park switch, each with a meter of its current out of IN
Stg_in in tg_in_meter en_in 0 pass_switch
Vtg_in tg_in_meter xin 0
Spark in park_meter park_in 0 pass_switch
Vpark park_meter vmid 0
.model pass_switch sw(vt=0.9 vh=0.05 ron=140 roff=1e12)

* test legs, 0.4 mA each while EN_TEST: one into XIN, its copy into R_ref
Btest 0 test_meter i = {itest} * v(en_test) / {vdd}
Vtest test_meter xin 0
Btest_ref 0 r i = {itest} * v(en_test) / {vdd}
Rref r vmid {runit}

* tg_sense and R_sense
Ssense out s en_sense 0 sense_switch
.model sense_switch sw(vt=0.9 vh=0.05 ron=14 roff=1e12)
Rsense0 s vmid {runit}
Rsense1 s vmid {runit}
Rsense2 s vmid {runit}
Rsense3 s vmid {runit}
Rsense4 s vmid {runit}
Rsense5 s vmid {runit}
Rsense6 s vmid {runit}
Rsense7 s vmid {runit}
Rsense8 s vmid {runit}
Rsense9 s vmid {runit}

* ATEST taps and the tester's input
Stap_s atest s sel_s 0 tap_switch
Stap_r atest r sel_r 0 tap_switch
.model tap_switch sw(vt=0.9 vh=0.05 ron=2k roff=1e12)
Ratest atest 0 10meg
Catest atest 0 10p

* tester's 50 ohm load, taken off 0.6 us after TEST_O rises and put back when it falls
* It is also put back at the reset, where tg_sense opens at once.
Vload out load_switch 0
Sload load_switch load_return tester_load 0 tester_switch
Rload load_return vmid 50
Vtester_load tester_load 0 pwl(0 1 4.62u 1 4.621u 0 15.02u 0 15.021u 1
+ 21.62u 1 21.621u 0 34.52u 0 34.521u 1
+ 40.62u 1 40.621u 0 48.02u 0 48.021u 1
+ 56.62u 1 56.621u 0 70.02u 0 70.021u 1
+ 78.62u 1 78.621u 0 83.02u 0 83.021u 1)
.model tester_switch sw(vt=0.5 vh=0.1 ron=1m roff=1e12)

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
option numdgt=7
save clk rst_n test_i test_o en_in park_in en_test en_sense sel_s sel_r phase
+ vdd vmid in atest s r i(vload) i(vtg_in) i(vtest)
tran 2n 88u 0 5n
wrdata logic.txt clk rst_n test_i test_o en_in park_in en_test en_sense sel_s sel_r phase
+ vdd vmid in atest s r i(vload) i(vtg_in) i(vtest)
.endc
.end
