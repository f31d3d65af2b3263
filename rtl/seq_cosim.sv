// ============================================================================
// seq_cosim.sv -- sequencer pins as vectors for ngspice d_cosim
// ============================================================================

`timescale 1ns / 1ps

// d_cosim maps one input and one output vector, most significant bit first,
// onto the node lists of its instance.
module seq_cosim (
  input  logic [2:0] pins_in,
  output logic [4:0] pins_out
);
  // The input bridge reports x while a pin sits between its two thresholds.
  // Each pin keeps its last level until it reaches the other threshold, as a
  // Schmitt input would; an x edge on CLK would otherwise clock the flops
  // twice per edge. The pins start unknown, so that RST_N's first level, low,
  // is an edge and resets every flop, as a pin that is low at power-up does.
  logic [2:0] pins_held;

  always @(pins_in)
    for (int bit_index = 0; bit_index < 3; bit_index++)
      if (!$isunknown(pins_in[bit_index])) pins_held[bit_index] = pins_in[bit_index];

  seq core (
    .CLK    (pins_held[2]),
    .RST_N  (pins_held[1]),
    .CMP    (pins_held[0]),
    .FIRE   (pins_out[4]),
    .DIV_EN (pins_out[3]),
    .SAMPLE (pins_out[2]),
    .GUARD  (pins_out[1]),
    .MEN    (pins_out[0])
  );
endmodule
