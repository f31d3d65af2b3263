// ============================================================================
// seq.sv -- frame sequencer of the boost controller
// ============================================================================

`timescale 1ns / 1ps

// ---- clock gate ----
// Synthesis maps this onto the kit's latch-based gate. The latch is open
// while its clock is low, so the enable settles during the low phase and
// the gated clock can only pulse high for a full high phase.
module seq_clock_gate (
  input  logic clock,
  input  logic enable,
  output logic gated_clock
);
`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (.GCLK(gated_clock), .CLK(clock), .GATE(enable));
`else
  logic enable_latched;

  always_latch
    if (!clock) enable_latched = enable;

  assign gated_clock = clock & enable_latched;
`endif
endmodule

// ---- sequencer ----
module seq (
  input  logic CLK,
  input  logic RST_N,
  input  logic CMP,
  output logic FIRE,
  output logic DIV_EN,
  output logic SAMPLE,
  output logic GUARD,
  output logic MEN
);
  localparam int PrescaleBits = 6;
  localparam int FrameBits    = 6;

  typedef logic [PrescaleBits-1:0] period_t;

  localparam period_t OutputFirst = 55;
  localparam period_t SampleFirst = 56;
  localparam period_t SampleLast  = 62;
  localparam period_t GuardPeriod = 63;

  // Every flop takes the falling edge of CLK, through one inverter that
  // also feeds both clock gates, so all domains share a single edge.
  logic clock_n;
  assign clock_n = ~CLK;

  // ---- prescaler, full rate ----
  period_t prescale;
  logic    prescale_last;

  always_ff @(posedge clock_n or negedge RST_N)
    if (!RST_N) prescale <= '0;
    else        prescale <= prescale + 1'b1;

  assign prescale_last = &prescale;

  // ---- frame count, gated ----
  logic                 frame_clock;
  logic [FrameBits-1:0] frame;
  logic                 frame_last;
  logic                 pause;
  logic                 guard_passed;

  seq_clock_gate frame_gate (
    .clock       (clock_n),
    .enable      (prescale_last),
    .gated_clock (frame_clock)
  );

  assign frame_last = &frame;
  assign pause      = frame == '0;

  // The gated edge that ends period 63 also samples the guard comparison.
  always_ff @(posedge frame_clock or negedge RST_N)
    if (!RST_N) begin
      frame        <= '0;
      guard_passed <= 1'b0;
      DIV_EN       <= 1'b1;
    end else begin
      frame        <= frame + 1'b1;
      DIV_EN       <= frame_last;
      if (pause) guard_passed <= !CMP;
    end

  // ---- outputs, gated ----
  // The outputs are clocked at the edge that starts period 0, from the edge
  // that starts period 56 to the one that starts period 64, and through a
  // passed run; a skipped run leaves only the prescaler clocking. MEN is high
  // through the whole pause: the comparator's bias needs over 10 us to start
  // at slow, -40 C.
  logic    output_clock;
  logic    output_enable;
  logic    pause_next;
  period_t prescale_next;
  logic    run_next;

  assign output_enable = pause ? prescale >= OutputFirst
                               : guard_passed || (prescale_last && frame_last);

  seq_clock_gate output_gate (
    .clock       (clock_n),
    .enable      (output_enable),
    .gated_clock (output_clock)
  );

  // Each output holds the value of the period that this edge starts.
  assign prescale_next = prescale + 1'b1;
  assign pause_next    = prescale_last ? frame_last : pause;
  assign run_next      = !pause_next && (pause ? !CMP : guard_passed);

  always_ff @(posedge output_clock or negedge RST_N)
    if (!RST_N) begin
      FIRE   <= 1'b0;
      SAMPLE <= 1'b0;
      GUARD  <= 1'b0;
      MEN    <= 1'b1;
    end else begin
      FIRE   <= run_next && CMP;
      SAMPLE <= pause_next && prescale_next >= SampleFirst
                           && prescale_next <= SampleLast;
      GUARD  <= pause_next && prescale_next == GuardPeriod;
      MEN    <= run_next || pause_next;
    end
endmodule
