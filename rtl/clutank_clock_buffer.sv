// ----------------------------------------------------------------------------
// clutank_clock_buffer.sv   clock buffer for a divided clock
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The ports carry the names of sky130_fd_sc_hd__clkbuf_1 so that the flow can
// map this module straight onto the cell.
module clutank_clock_buffer (
  input  logic A,
  output logic X
);

  assign X = A;

endmodule
