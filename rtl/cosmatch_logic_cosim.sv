`timescale 1ns/1ps

// The outputs leave in two 19-bit words because ngspice's Icarus shim carries
// at most 32 bits a port (a wider port hangs the simulation). d_cosim joins
// them into one bus in port order, controls_high first.
module cosmatch_logic_cosim (
  input  logic [13:0] inputs,
  output logic [18:0] controls_high,
  output logic [18:0] controls_low
);

  logic [7:0] D;
  logic       TERM;
  logic [7:1] HA;
  logic [7:1] HB;
  logic       TEN;
  logic [7:0] INJ;
  logic       DUMP;
  logic [1:0] WSEL;
  logic       BIST_PASS;
  logic       BIST_DONE;
  logic       BIST_FAIL;

  cosmatch_logic logic_core (
    .CLK       (inputs[13]),
    .TCLK      (inputs[12]),
    .RST_N     (inputs[11]),
    .BIST_EN   (inputs[10]),
    .D_IN      (inputs[9:2]),
    .A         (inputs[1]),
    .B         (inputs[0]),
    .D         (D),
    .TERM      (TERM),
    .HA        (HA),
    .HB        (HB),
    .TEN       (TEN),
    .INJ       (INJ),
    .DUMP      (DUMP),
    .WSEL      (WSEL),
    .BIST_PASS (BIST_PASS),
    .BIST_DONE (BIST_DONE),
    .BIST_FAIL (BIST_FAIL)
  );

  // 1 ns transport delay stands for the clock-to-driver path at the slow
  // corner (clock tree, flip-flop, multiplexer, buffer and wire)
  always @(D, TERM, HA, HB, TEN, INJ, DUMP, WSEL, BIST_PASS, BIST_DONE, BIST_FAIL)
    {controls_high, controls_low} <= #1
      {D, TERM, HA, HB, TEN, INJ, DUMP, WSEL, BIST_PASS, BIST_DONE, BIST_FAIL};

endmodule
