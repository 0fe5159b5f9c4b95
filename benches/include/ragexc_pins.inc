* whole IP with its logic; every digital pin through 1 k with 1 ns edges
Xdut vdd 0 vmid iref in out test_i test_o clk rst_n atest phase ragexc
Rtest_i test_i_s test_i 1k
Rtest_o test_o_s test_o 1k
Rclk clk_s clk 1k
Rrst_n rst_n_s rst_n 1k
Cphase phase 0 20f

* tester input on ATEST
Ratest atest 0 10meg
Catest atest 0 10p
