// ----------------------------------------------------------------------------
// clutank_clock_gate.sv     latch-and-AND clock gate
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// The ports carry the names of sky130_fd_sc_hd__dlclkp so that the flow can
// map this module straight onto the cell.
module clutank_clock_gate (
  input  logic CLK,
  input  logic GATE,
  output logic GCLK
);

  logic enable;

  always_latch begin
    if (!CLK)
      enable = GATE;
  end

  assign GCLK = CLK & enable;

endmodule
