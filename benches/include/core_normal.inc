* analog core in normal mode, enables through 1 k from the bench's logic levels
Xdut vdd 0 vmid iref in out atest en_in park_in en_test en_sense sel_s sel_r ragexc_core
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

* tester input on ATEST
Ratest atest 0 10meg
Catest atest 0 10p
