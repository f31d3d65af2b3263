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
  seq core (
    .CLK    (pins_in[2]),
    .RST_N  (pins_in[1]),
    .CMP    (pins_in[0]),
    .FIRE   (pins_out[4]),
    .DIV_EN (pins_out[3]),
    .SAMPLE (pins_out[2]),
    .GUARD  (pins_out[1]),
    .MEN    (pins_out[0])
  );
endmodule
