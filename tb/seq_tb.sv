// ============================================================================
// seq_tb.sv -- self-checking testbench of the frame sequencer
// ============================================================================

`timescale 1ns / 1ps

module seq_tb;
  localparam realtime HalfPeriod  = 1000ns;
  localparam int      FramePeriods = 4096;
  localparam int      Frames       = 4;
  localparam int      ResetFrame   = 2;
  localparam int      ResetPeriod  = 1500;
  localparam int      ShownErrors  = 10;

  logic CLK    = 1'b0;
  logic RST_N  = 1'b1;
  logic CMP    = 1'b0;
  logic FIRE, DIV_EN, SAMPLE, GUARD, MEN;

  seq dut (.*);

  // ---- stimulus seed ----
  logic [31:0] state = 32'h2545_f491;

  function automatic logic [31:0] next_random(input logic [31:0] value);
    value ^= value << 13;
    value ^= value >> 17;
    value ^= value << 5;
    return value;
  endfunction

  // ---- reference model ----
  // period counts CLK falls since reset; its outputs are those of the
  // period that each fall starts.
  int   period;
  logic passed;
  logic want_fire, want_div_en, want_sample, want_guard, want_men;

  function automatic void expect_outputs(input int n, input logic guard_ok, input logic fire_cmp);
    want_div_en = n < 64;
    want_sample = n >= 56 && n <= 62;
    want_guard  = n == 63;
    want_fire   = n >= 65 && guard_ok && fire_cmp;
    want_men    = (n >= 1 && n <= 63) || (n >= 64 && guard_ok);
  endfunction

  always @(negedge CLK or negedge RST_N)
    if (!RST_N) begin
      period = 0;
      passed = 1'b0;
      expect_outputs(0, 1'b0, 1'b0);
    end else begin
      if (period == 63) passed = !CMP;
      period = (period + 1) % FramePeriods;
      expect_outputs(period, passed, CMP);
    end

  // ---- checks ----
  int      failures    = 0;
  int      checks      = 0;
  int      skipped     = 0;
  int      fired       = 0;
  realtime last_edge   = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= ShownErrors) $display("%t  %s", $realtime, what);
  endtask

  task automatic compare(input string when);
    checks++;
    if ({FIRE, DIV_EN, SAMPLE, GUARD, MEN} !==
        {want_fire, want_div_en, want_sample, want_guard, want_men})
      fail($sformatf("%s period %0d: FIRE DIV_EN SAMPLE GUARD MEN = %b%b%b%b%b, want %b%b%b%b%b",
                     when, period, FIRE, DIV_EN, SAMPLE, GUARD, MEN,
                     want_fire, want_div_en, want_sample, want_guard, want_men));
  endtask

  // Outputs are read at the CLK rise and just before the next fall, so
  // they must be still through the high half.
  always @(posedge CLK) if (RST_N) compare("rise");

  always @(negedge CLK or negedge RST_N) last_edge = $realtime;

  always @(FIRE or DIV_EN or SAMPLE or GUARD or MEN)
    if ($realtime != last_edge && $realtime > 0)
      fail($sformatf("an output moved %0t after the last CLK fall or reset", $realtime - last_edge));

  always @(posedge CLK) if (RST_N && FIRE) fired++;

  // ---- stimulus ----
  // The guard result is set in period 63: every third guard fails, the
  // others pass. CMP elsewhere is random and changes only in the middle of
  // a period, never at a CLK fall.
  int guards = 0;

  task automatic one_period();
    #(HalfPeriod / 2);
    state = next_random(state);
    if (period == 63) begin
      CMP = guards % 3 == 1;
      skipped += CMP;
      guards++;
    end else begin
      CMP = state[0];
    end
    #(HalfPeriod / 2);
    CLK = 1'b1;
    #(HalfPeriod - 1ns);
    compare("before fall");
    #1ns;
    CLK = 1'b0;
  endtask

  initial begin
    #(HalfPeriod / 2);
    RST_N = 1'b0;
    #(HalfPeriod / 2);
    RST_N = 1'b1;
    for (int frame = 0; frame < Frames; frame++)
      for (int n = 0; n < FramePeriods; n++) begin
        if (frame == ResetFrame && n == ResetPeriod) begin
          #(HalfPeriod / 4);
          RST_N = 1'b0;
          #(HalfPeriod / 4);
          compare("in reset");
          RST_N = 1'b1;
        end
        one_period();
      end
    $display("checks = %0d, guards = %0d, skipped runs = %0d, periods fired = %0d",
             checks, guards, skipped, fired);
    if (skipped == 0 || skipped == guards || fired == 0)
      fail("the stimulus missed a guard case or never fired");
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
