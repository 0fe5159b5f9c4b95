// ragexc_ctrl behind one input and one output vector, for ngspice's d_cosim

// d_cosim maps the first node of each list to the vector's top bit.
`timescale 1ns / 1ps

module ragexc_ctrl_cosim (
    input  wire  [3:0] pins,
    output logic [6:0] enables
);

  ragexc_ctrl ctrl (
      .CLK(pins[3]),
      .RST_N(pins[2]),
      .TEST_I(pins[1]),
      .TEST_O(pins[0]),
      .EN_IN(enables[6]),
      .PARK_IN(enables[5]),
      .EN_TEST(enables[4]),
      .EN_SENSE(enables[3]),
      .SEL_S(enables[2]),
      .SEL_R(enables[1]),
      .PHASE(enables[0])
  );

endmodule
