// Test-mode sequencer of ragexc, in which TEST_I and TEST_O first pass two-flop synchronisers.
// TEST_I walks the input switches one step every two clocks through a break-before-make sequence
// that parks the pad input at mid-supply whenever it is not connected. TEST_O closes the sense
// switch and runs ATEST through 32-clock S and R phases, each followed by one idle clock and each
// run to its end once started, with R phases only while the test current flows. Every output is a
// flip-flop, and RST_N returns the block to normal mode at once.
module ragexc_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic TEST_I,
    input  logic TEST_O,
    output logic EN_IN,
    output logic PARK_IN,
    output logic EN_TEST,
    output logic EN_SENSE,
    output logic SEL_S,
    output logic SEL_R,
    output logic PHASE
);

  // synchronisers
  logic test_i_meta, test_i_sync;
  logic test_o_meta, test_o_sync;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      test_i_meta <= 1'b0;
      test_i_sync <= 1'b0;
      test_o_meta <= 1'b0;
      test_o_sync <= 1'b0;
    end else begin
      test_i_meta <= TEST_I;
      test_i_sync <= test_i_meta;
      test_o_meta <= TEST_O;
      test_o_sync <= test_o_meta;
    end
  end

  // input path, held in the output flops as {EN_IN, PARK_IN, EN_TEST}
  //
  // The four legal codes form a chain in which neighbours differ in one output, and every
  // code has EN_IN or PARK_IN set and never EN_IN with EN_TEST. Moving one link per step in
  // either direction keeps both rules through any reversal of TEST_I.
  localparam logic [2:0] InputPad = 3'b100;
  localparam logic [2:0] InputPadParked = 3'b110;
  localparam logic [2:0] InputParked = 3'b010;
  localparam logic [2:0] InputTest = 3'b011;

  logic [2:0] input_path, input_next;
  logic input_settling;

  assign {EN_IN, PARK_IN, EN_TEST} = input_path;

  always_comb begin
    case (input_path)
      InputPad:       input_next = test_i_sync ? InputPadParked : InputPad;
      InputPadParked: input_next = test_i_sync ? InputParked : InputPad;
      InputParked:    input_next = test_i_sync ? InputTest : InputPadParked;
      InputTest:      input_next = test_i_sync ? InputTest : InputParked;
      default:        input_next = InputParked;
    endcase
  end

  // A step is taken only when the previous one is two clocks old.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      input_path <= InputPad;
      input_settling <= 1'b0;
    end else if (!input_settling) begin
      input_path <= input_next;
      input_settling <= (input_next != input_path);
    end else begin
      input_settling <= 1'b0;
    end
  end

  // ATEST phase sequence
  typedef enum logic [2:0] {
    PhaseOff,
    PhaseS,
    IdleAfterS,
    PhaseR,
    IdleAfterR
  } phase_state_t;

  phase_state_t phase_state, phase_next;
  logic [4:0] phase_count;
  logic in_phase;

  assign in_phase = (phase_state == PhaseS) || (phase_state == PhaseR);

  // SEL_S waits one clock for EN_SENSE, so that tg_sense is closed before ATEST is
  // connected. The choice of R needs EN_TEST itself, because R_ref carries no current
  // before the test leg is switched on, and the synchronised pin too, because with it low
  // the input path leaves the test current at the same edge as the R phase would start.
  always_comb begin
    phase_next = phase_state;
    case (phase_state)
      PhaseOff: if (test_o_sync && EN_SENSE) phase_next = PhaseS;
      PhaseS:   if (&phase_count) phase_next = IdleAfterS;
      PhaseR:   if (&phase_count) phase_next = IdleAfterR;
      IdleAfterS:
        if (!test_o_sync) phase_next = PhaseOff;
        else if (EN_TEST && test_i_sync) phase_next = PhaseR;
        else phase_next = PhaseS;
      IdleAfterR:
        if (test_o_sync) phase_next = PhaseS;
        else phase_next = PhaseOff;
      default: phase_next = PhaseOff;
    endcase
  end

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      phase_state <= PhaseOff;
      phase_count <= '0;
      SEL_S <= 1'b0;
      SEL_R <= 1'b0;
      PHASE <= 1'b0;
    end else begin
      phase_state <= phase_next;
      phase_count <= in_phase ? phase_count + 5'd1 : 5'd0;
      SEL_S <= (phase_next == PhaseS);
      SEL_R <= (phase_next == PhaseR);
      PHASE <= (phase_next == PhaseR) || (phase_next == IdleAfterR);
    end
  end

  // sense switch
  //
  // EN_SENSE stays up while either select is set, so it opens at the earliest one clock
  // after the last phase has ended.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) EN_SENSE <= 1'b0;
    else EN_SENSE <= test_o_sync || SEL_S || SEL_R;
  end

endmodule
