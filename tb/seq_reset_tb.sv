// ============================================================================
// seq_reset_tb.sv -- reset test of the frame sequencer
// ============================================================================

`timescale 1ns / 1ps

module seq_reset_tb;
  localparam realtime HalfPeriod   = 1000ns;
  localparam int      ResetPeriods = 3;
  localparam int      RunPeriods   = 2 * 4096;

  // Inputs start unknown: only RST_N is defined, and it is low.
  logic CLK   = 1'bx;
  logic RST_N = 1'bx;
  logic CMP   = 1'bx;
  logic FIRE, DIV_EN, SAMPLE, GUARD, MEN;

  seq dut (.*);

  int unknowns = 0;
  int wrong    = 0;
  int samples  = 0;

  // In reset the outputs are those of period 0: DIV_EN high, MEN low.
  task automatic check(input string when);
    samples++;
    if ((^{FIRE, DIV_EN, SAMPLE, GUARD, MEN}) === 1'bx) begin
      unknowns++;
      if (unknowns <= 10)
        $display("%t  %s: FIRE DIV_EN SAMPLE GUARD MEN = %b%b%b%b%b", $realtime, when,
                 FIRE, DIV_EN, SAMPLE, GUARD, MEN);
    end else if (RST_N === 1'b0 && {FIRE, DIV_EN, SAMPLE, GUARD, MEN} !== 5'b01000) begin
      wrong++;
      if (wrong <= 10)
        $display("%t  %s: FIRE DIV_EN SAMPLE GUARD MEN = %b%b%b%b%b, want 01000", $realtime, when,
                 FIRE, DIV_EN, SAMPLE, GUARD, MEN);
    end
  endtask

  logic [31:0] state = 32'h1d87_2b41;

  initial begin
    #1ns RST_N = 1'b0;
    #1ns check("reset, clock and comparator unknown");

    #(HalfPeriod) CLK = 1'b0;
    for (int n = 0; n < ResetPeriods; n++) begin
      #(HalfPeriod) CLK = 1'b1;
      check("reset, clock high");
      #(HalfPeriod) CLK = 1'b0;
      check("reset, clock low");
    end

    // Comparator known once released
    #(HalfPeriod / 2) RST_N = 1'b1;
    for (int n = 0; n < RunPeriods; n++) begin
      state ^= state << 13;
      state ^= state >> 17;
      state ^= state << 5;
      CMP = state[0];
      #(HalfPeriod / 2) CLK = 1'b1;
      check("running, clock high");
      #(HalfPeriod) CLK = 1'b0;
      #1ns check("running, after the fall");
      #(HalfPeriod / 2 - 1ns);
    end

    $display("samples = %0d", samples);
    $display("reset_wrong = %0d", wrong);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule
