`timescale 1ns/1ps

module cosmatch_logic (
  input  logic       CLK,
  input  logic       TCLK,
  input  logic       RST_N,
  input  logic       BIST_EN,
  input  logic [7:0] D_IN,
  input  logic       A,
  input  logic       B,
  output logic [7:0] D,
  output logic       TERM,
  output logic [7:1] HA,
  output logic [7:1] HB,
  output logic       TEN,
  output logic [7:0] INJ,
  output logic       DUMP,
  output logic [1:0] WSEL,
  output logic       BIST_PASS,
  output logic       BIST_DONE,
  output logic       BIST_FAIL
);

  localparam logic [5:0] LAST_STEP = 6'd34;
  localparam logic [1:0] W4 = 2'd0;
  localparam logic [1:0] W5 = 2'd1;
  localparam logic [1:0] W6 = 2'd2;

  typedef enum logic [1:0] {INSIDE, BELOW, ABOVE} expectation_t;

  // data register
  logic [7:0] data;

  always_ff @(posedge CLK or negedge RST_N)
    if (!RST_N) data <= '0;
    else        data <= D_IN;

  // sequencer state
  logic       running;
  logic       held;
  logic [5:0] step;
  logic       testing;
  logic [5:0] current;

  // step 1 is decoded from BIST_EN while idle, so the first edge that
  // samples BIST_EN high also samples the comparators for step 1
  assign testing = BIST_EN && (running || !held);
  assign current = running ? step : 6'd1;

  // step decoder
  logic [4:0]   index;
  logic         split;
  logic [2:0]   node;
  logic [1:0]   phase;
  logic         pattern_b;
  logic [7:0]   node_select;
  logic [7:0]   test_d;
  logic         test_term;
  logic [7:1]   test_ha;
  logic [7:1]   test_hb;
  logic [1:0]   test_window;
  expectation_t expected;

  assign index = 5'(current - 6'd3);
  assign split = current >= 6'd3 && current <= 6'd30;
  assign node  = current <= 6'd2 ? 3'd7 : split ? 3'd7 - index[4:2] : 3'd0;
  assign phase = split ? index[1:0] : 2'd0;

  always_comb begin
    test_window = W5;
    expected    = INSIDE;

    if (split) begin
      pattern_b   = phase == 2'd1 || phase == 2'd3;
      test_window = pattern_b ? W4 : W6;
    end else begin
      pattern_b = current == 6'd2 || current == 6'd32;
    end

    // branch above the node opens, branch below keeps one half
    for (int branch = 1; branch <= 7; branch++) begin
      test_ha[branch] = 1'b1;
      test_hb[branch] = 1'b1;
      if (current > 6'd2 && branch == int'(node) + 1) begin
        test_ha[branch] = 1'b0;
        test_hb[branch] = 1'b0;
      end
      if (split && branch == int'(node)) begin
        test_ha[branch] = phase < 2'd2;
        test_hb[branch] = phase >= 2'd2;
      end
    end

    node_select = 8'b1 << node;
    test_d      = pattern_b ? ~node_select : node_select;
    test_term   = pattern_b;

    // checker self-test on N0
    if (current == 6'd33) begin
      test_d    = 8'b0000_0000;
      test_term = 1'b0;
      expected  = BELOW;
    end
    if (current == LAST_STEP) begin
      test_d    = 8'b0000_0001;
      test_term = 1'b1;
      expected  = ABOVE;
    end
  end

  // comparator check
  logic step_good;
  logic failed;

  always_comb
    case (expected)
      BELOW:   step_good = !A && !B;
      ABOVE:   step_good = A && B;
      default: step_good = A ^ B;
    endcase

  assign failed = (running && BIST_FAIL) || !step_good;

  always_ff @(posedge TCLK or negedge RST_N)
    if (!RST_N) begin
      running   <= 1'b0;
      held      <= 1'b0;
      step      <= 6'd1;
      BIST_PASS <= 1'b0;
      BIST_DONE <= 1'b0;
      BIST_FAIL <= 1'b0;
    end else if (!BIST_EN) begin
      running <= 1'b0;
      held    <= 1'b0;
    end else if (testing) begin
      BIST_FAIL <= failed;
      if (current == LAST_STEP) begin
        running   <= 1'b0;
        held      <= 1'b1;
        BIST_DONE <= 1'b1;
        BIST_PASS <= !failed;
      end else begin
        running   <= 1'b1;
        step      <= current + 6'd1;
        BIST_DONE <= 1'b0;
        BIST_PASS <= 1'b0;
      end
    end

  // ladder controls
  assign D    = testing ? test_d : data;
  assign TERM = testing && test_term;
  assign HA   = testing ? test_ha : '1;
  assign HB   = testing ? test_hb : '1;
  assign TEN  = testing;
  assign INJ  = testing ? node_select : '0;
  assign DUMP = !testing;
  assign WSEL = testing ? test_window : W5;

endmodule
