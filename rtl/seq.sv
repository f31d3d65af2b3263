// ============================================================================
// seq.sv -- frame sequencer of the boost controller
// ============================================================================

`timescale 1ns / 1ps

// ---- gates ----
// Every decode is placed as a kit cell, so synthesis keeps each gate and its
// inputs: the outputs that are not registered are free of glitches only
// because of which signals meet in which gate.
module seq_inv (input logic a, output logic y);
`ifdef SYNTHESIS
  sg13g2_inv_1 gate (.Y(y), .A(a));
`else
  assign y = ~a;
`endif
endmodule

module seq_nor2 (input logic a, b, output logic y);
`ifdef SYNTHESIS
  sg13g2_nor2_1 gate (.Y(y), .A(a), .B(b));
`else
  assign y = ~(a | b);
`endif
endmodule

module seq_nor3 (input logic a, b, c, output logic y);
`ifdef SYNTHESIS
  sg13g2_nor3_1 gate (.Y(y), .A(a), .B(b), .C(c));
`else
  assign y = ~(a | b | c);
`endif
endmodule

module seq_nand2 (input logic a, b, output logic y);
`ifdef SYNTHESIS
  sg13g2_nand2_1 gate (.Y(y), .A(a), .B(b));
`else
  assign y = ~(a & b);
`endif
endmodule

module seq_nand4 (input logic a, b, c, d, output logic y);
`ifdef SYNTHESIS
  sg13g2_nand4_1 gate (.Y(y), .A(a), .B(b), .C(c), .D(d));
`else
  assign y = ~(a & b & c & d);
`endif
endmodule

module seq_and2 (input logic a, b, output logic y);
`ifdef SYNTHESIS
  sg13g2_and2_1 gate (.X(y), .A(a), .B(b));
`else
  assign y = a & b;
`endif
endmodule

module seq_and3 (input logic a, b, c, output logic y);
`ifdef SYNTHESIS
  sg13g2_and3_1 gate (.X(y), .A(a), .B(b), .C(c));
`else
  assign y = a & b & c;
`endif
endmodule

module seq_a21oi (input logic a1, a2, b1, output logic y);
`ifdef SYNTHESIS
  sg13g2_a21oi_1 gate (.Y(y), .A1(a1), .A2(a2), .B1(b1));
`else
  assign y = ~((a1 & a2) | b1);
`endif
endmodule

// ---- counter pair ----
// Two flops in a twisted ring count 00, 10, 11, 01: one bit changes per
// step, and at any time only one of the two flops holds D unlike Q, which
// leaks less than a toggle flop per bit. The inverter feeds back and carries.
module seq_pair (
  input  logic clock,
  input  logic reset_n,
  output logic x,
  output logic y,
  output logic y_n
);
  always_ff @(posedge clock or negedge reset_n)
    if (!reset_n) {x, y} <= 2'b00;
    else          {x, y} <= {y_n, x};

  seq_inv feedback (.a(y), .y(y_n));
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
  // ---- frame count: six pairs, 4096 periods, on the CLK fall ----
  // Pairs 0-2 count the period within its block of 64 and carry when they
  // return to 00, so the block wraps at the frame's period 64k. Pairs 3-5
  // count blocks and carry on the step to 11, so no state of theirs in the
  // ripple is ever all zero except block 0: the pause decodes clean.
  //
  //   pair  clock        carry out
  //   0     CLK fall     y falls
  //   1     y_n[0] rise  y falls
  //   2     y_n[1] rise  y falls
  //   3     y_n[2] rise  y rises
  //   4     y[3] rise    y rises
  //   5     y[4] rise    -
  logic       clock_n;
  logic [5:0] x, y, y_n;

  seq_inv clock_invert (.a(CLK), .y(clock_n));

  seq_pair pair0 (.clock(clock_n), .reset_n(RST_N), .x(x[0]), .y(y[0]), .y_n(y_n[0]));
  seq_pair pair1 (.clock(y_n[0]),  .reset_n(RST_N), .x(x[1]), .y(y[1]), .y_n(y_n[1]));
  seq_pair pair2 (.clock(y_n[1]),  .reset_n(RST_N), .x(x[2]), .y(y[2]), .y_n(y_n[2]));
  seq_pair pair3 (.clock(y_n[2]),  .reset_n(RST_N), .x(x[3]), .y(y[3]), .y_n(y_n[3]));
  seq_pair pair4 (.clock(y[3]),    .reset_n(RST_N), .x(x[4]), .y(y[4]), .y_n(y_n[4]));
  seq_pair pair5 (.clock(y[4]),    .reset_n(RST_N), .x(x[5]), .y(y[5]), .y_n(y_n[5]));

  // ---- block decodes ----
  // Pause: block 0, pairs 3-5 at 00. Last block: pair 3 at 01, pairs 4-5 at 00.
  logic pause_low, pause_high, last_block, pause_n;

  seq_nor3  pause_first  (.a(x[3]), .b(y[3]),   .c(x[4]), .y(pause_low));
  seq_nor3  pause_second (.a(y[4]), .b(x[5]),   .c(y[5]), .y(pause_high));
  seq_nor3  last_first   (.a(x[3]), .b(y_n[3]), .c(x[4]), .y(last_block));
  seq_nand2 pause_gate   (.a(pause_low), .b(pause_high), .y(pause_n));

  // DIV_EN is decoded: it can't glitch (see above), and a glitch would only
  // load the divider while the sample switch is open.
  seq_inv   div_en_drive (.a(pause_n), .y(DIV_EN));

  // ---- period decodes ----
  // End of block: pairs 0-2 at 01, period 63 of each block. Each carry
  // input shares a gate with the output of the pair that clocks it, so the
  // gate sees the carry's cause before its effect.
  logic end_first, end_second, end_n, last_n;

  seq_nor3  end_low      (.a(x[0]),   .b(y_n[0]), .c(x[1]),   .y(end_first));
  seq_nor3  end_high     (.a(y_n[1]), .b(x[2]),   .c(y_n[2]), .y(end_second));
  seq_nand2 end_gate     (.a(end_first), .b(end_second), .y(end_n));
  seq_nand4 last_gate    (.a(last_block), .b(pause_high), .c(end_first), .d(end_second), .y(last_n));

  // GUARD is decoded: at the edge into period 64 the end of block clears
  // before the pause does, and a glitch would only switch the comparator's
  // input for a few hundred picoseconds, far from the next sampling edge.
  seq_nor2  guard_drive  (.a(pause_n), .b(end_n), .y(GUARD));

  // ---- SAMPLE ----
  // Its flop is clocked once per block, as the period reaches 56 (pair 2 at
  // 01, pair 1 at 11), and cleared through period 63 of every block.
  logic sample_clock, sample_reset_n;

  seq_nor3  sample_start (.a(y_n[1]), .b(y_n[2]), .c(x[2]), .y(sample_clock));
  seq_and2  sample_stop  (.a(end_n), .b(RST_N), .y(sample_reset_n));

  always_ff @(posedge sample_clock or negedge sample_reset_n)
    if (!sample_reset_n) SAMPLE <= 1'b0;
    else                 SAMPLE <= DIV_EN;

  // ---- MEN ----
  // Low in period 0 so that the bias reference restarts every frame, high
  // through periods 1-63, then the guard's result: CMP low in period 63
  // passes. No other flop holds whether the run passed.
  logic hold_n, men_next;

  seq_a21oi men_hold     (.a1(MEN), .a2(last_n), .b1(DIV_EN), .y(hold_n));
  seq_a21oi men_decide   (.a1(GUARD), .a2(CMP), .b1(hold_n), .y(men_next));

  always_ff @(posedge clock_n or negedge RST_N)
    if (!RST_N) MEN <= 1'b0;
    else        MEN <= men_next;

  // ---- FIRE ----
  // CMP sampled at the CLK falls that start periods 65 to 4095 of a passed
  // run. The flop is clocked only while MEN is high, and MEN clears it: at the
  // edges where MEN falls the gated clock is a runt, and the clear decides.
  logic fire_clock, fire_next;

  seq_and2  fire_gate    (.a(clock_n), .b(MEN), .y(fire_clock));
  seq_and3  fire_decide  (.a(CMP), .b(pause_n), .c(last_n), .y(fire_next));

  always_ff @(posedge fire_clock or negedge MEN)
    if (!MEN) FIRE <= 1'b0;
    else      FIRE <= fire_next;
endmodule
