// Reset test of ragexc_ctrl: RST_N from every input state must leave no output unknown

`timescale 1ns / 1ps

module ragexc_ctrl_reset_tb;

  // One instance for each state of TEST_I, TEST_O and CLK, each 0, 1 or X.
  localparam int States = 27;
  localparam int Outputs = 7;
  localparam int SequenceClocks = 160;

  logic [States-1:0] clk, rst_n, test_i, test_o;
  wire [Outputs*States-1:0] outputs;

  for (genvar index = 0; index < States; index++) begin : dut
    ragexc_ctrl ctrl (
        .CLK(clk[index]),
        .RST_N(rst_n[index]),
        .TEST_I(test_i[index]),
        .TEST_O(test_o[index]),
        .EN_IN(outputs[Outputs*index+6]),
        .PARK_IN(outputs[Outputs*index+5]),
        .EN_TEST(outputs[Outputs*index+4]),
        .EN_SENSE(outputs[Outputs*index+3]),
        .SEL_S(outputs[Outputs*index+2]),
        .SEL_R(outputs[Outputs*index+1]),
        .PHASE(outputs[Outputs*index])
    );
  end

  int x_outputs = 0;
  int cases = 0;

  function automatic logic level(int code);
    return code == 0 ? 1'b0 : code == 1 ? 1'b1 : 1'bx;
  endfunction

  task automatic apply_state();
    for (int index = 0; index < States; index++) begin
      test_i[index] = level(index / 9);
      test_o[index] = level(index / 3 % 3);
      clk[index] = level(index % 3);
    end
  endtask

  task automatic count_unknown(string label);
    for (int index = 0; index < States; index++) begin
      logic [Outputs-1:0] word;
      word = outputs[Outputs*index+:Outputs];
      if ($isunknown(word)) begin
        for (int bit_index = 0; bit_index < Outputs; bit_index++)
          if ($isunknown(word[bit_index])) x_outputs++;
        $display("unknown output after reset, %s, TEST_I=%b TEST_O=%b CLK=%b: %b", label,
                 level(index / 9), level(index / 3 % 3), level(index % 3), word);
      end
      cases++;
    end
  endtask

  // test sequence from normal mode: both pins in turn, an input walk each way, phases
  // S and R, and TEST_O released while a phase runs
  function automatic logic test_o_at(int clock);
    return clock >= 2 && clock < 150;
  endfunction

  function automatic logic test_i_at(int clock);
    return (clock >= 10 && clock < 100) || (clock >= 120 && clock < 140);
  endfunction

  initial begin
    // power-up: every pin unknown, then each state, then RST_N asserted
    clk = 'x;
    rst_n = 'x;
    test_i = 'x;
    test_o = 'x;
    #10 apply_state();
    #10 rst_n = '0;
    #5 count_unknown("power-up");

    // a clock edge while RST_N is held
    #5 clk = '1;
    #5 count_unknown("power-up, clock edge in reset");

    // states reached mid-sequence, then each input state, then RST_N asserted
    for (int stop = 0; stop <= SequenceClocks; stop++) begin
      clk = '0;
      test_i = '0;
      test_o = '0;
      #10 rst_n = '0;
      #10 rst_n = '1;
      for (int clock = 0; clock < stop; clock++) begin
        #20 test_o = {States{test_o_at(clock)}};
        test_i = {States{test_i_at(clock)}};
        #30 clk = '1;
        #50 clk = '0;
      end
      #20 apply_state();
      #10 rst_n = '0;
      #5 count_unknown($sformatf("after %0d clocks", stop));
    end

    $display("reset_cases = %0d", cases);
    $display("x_outputs = %0d", x_outputs);
    $finish;
  end

endmodule
