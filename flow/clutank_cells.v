// ----------------------------------------------------------------------------
// clutank_cells.v           clock cells as the flow maps them
// ----------------------------------------------------------------------------

module clutank_clock_gate (
  input  CLK,
  input  GATE,
  output GCLK
);

  sky130_fd_sc_hd__dlclkp_1 gate (
    .CLK  (CLK),
    .GATE (GATE),
    .GCLK (GCLK)
  );

endmodule

module clutank_clock_buffer (
  input  A,
  output X
);

  sky130_fd_sc_hd__clkbuf_1 buffer (
    .A (A),
    .X (X)
  );

endmodule
