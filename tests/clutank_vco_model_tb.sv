// ----------------------------------------------------------------------------
// clutank_vco_model_tb.sv   frequencies and div4 edges of the VCO model
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module clutank_vco_model_tb;

  localparam real ENABLE_NS  = 10.0;
  localparam real SWITCH_NS  = 260.123;
  localparam int  FIRST_EDGE = 10;
  localparam int  LAST_EDGE  = 210;
  localparam int  PERIODS    = 1000;

  logic       en           = 1'b0;
  logic       hold         = 1'b0;
  logic [4:0] band         = 5'd21;
  real        tune_request = 0.0;

  logic       div4;
  real        tune;
  real        frequency;

  clutank_vco_model #(.CLAMP_NS(50.0)) vco (
    .en           (en),
    .band         (band),
    .hold         (hold),
    .tune_request (tune_request),
    .div4         (div4),
    .tune         (tune),
    .frequency    (frequency)
  );

  // --------------------------------------------------------------------------
  // Edge record
  // --------------------------------------------------------------------------

  int  edges = 0;
  real edge_ns [LAST_EDGE + 1];

  always @(posedge div4) begin
    if (edges <= LAST_EDGE)
      edge_ns[edges] = $realtime;
    edges++;
  end

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  real started_ns;
  real low_after_en;

  initial begin
    wait (vco.loaded);

    // tank equation
    for (int code = 0; code < 32; code++)
      for (int step = 0; step < 6; step++)
        $display("frequency %0d %.3f %.12e", code, 0.3 + 0.25 * step,
                 vco.frequency_at(code, 0.3 + 0.25 * step));

    // edges while the clamp charges the tune, across a band change
    #(ENABLE_NS);
    en   = 1'b1;
    hold = 1'b1;
    #(SWITCH_NS - ENABLE_NS);
    band = 5'd9;
    wait (edges > LAST_EDGE);
    $display("first_edge_ns %.6f", edge_ns[0] - ENABLE_NS);
    $display("edges %0d %.9f %0d %.9f", FIRST_EDGE, edge_ns[FIRST_EDGE],
             LAST_EDGE, edge_ns[LAST_EDGE]);

    // settled period
    #(2000.0);
    @(posedge div4);
    started_ns = $realtime;
    repeat (PERIODS) @(posedge div4);
    $display("period_ns %.9f tune_v %.9f frequency_hz %.6f", ($realtime - started_ns) / PERIODS,
             tune, frequency);

    // en falls between edges
    #(0.3);
    en = 1'b0;
    #(0.001);
    low_after_en = div4;
    #(100.0);
    $display("after_en_low %b %0d", div4, low_after_en);
    $display("model test: done");
    $finish(0);
  end

endmodule
