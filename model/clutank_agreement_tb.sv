// ----------------------------------------------------------------------------
// clutank_agreement_tb.sv   model frequency at a fixed tune, four bands
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module clutank_agreement_tb;

  localparam real SETTLE_NS = 1000.0;
  localparam real WINDOW_NS = 2000.0;

  int bands[4] = '{0, 15, 16, 31};

  logic       en           = 1'b0;
  logic [4:0] band         = '0;
  real        tune_request = 0.9;

  logic div4;
  real  tune;
  real  frequency;

  clutank_vco_model vco (
    .en           (en),
    .band         (band),
    .hold         (1'b0),
    .tune_request (tune_request),
    .div4         (div4),
    .tune         (tune),
    .frequency    (frequency)
  );

  // --------------------------------------------------------------------------
  // Edge count over the window
  // --------------------------------------------------------------------------

  bit  counting = 1'b0;
  int  edges    = 0;
  real first_ns = 0.0;
  real last_ns  = 0.0;

  always @(posedge div4)
    if (counting) begin
      if (edges == 0)
        first_ns = $realtime;
      last_ns = $realtime;
      edges++;
    end

  initial begin
    if (!$value$plusargs("tune=%f", tune_request))
      $fatal(1, "clutank_agreement_tb: no +tune=VOLTS");
    wait (vco.loaded);
    en = 1'b1;

    foreach (bands[index]) begin
      band = 5'(bands[index]);
      #(SETTLE_NS);
      edges    = 0;
      counting = 1'b1;
      #(WINDOW_NS);
      counting = 1'b0;
      if (edges < 2)
        $fatal(1, "clutank_agreement_tb: %0d div4 edges in band %0d", edges, band);
      $display("model %0d %.1f", band, 4.0e9 * (edges - 1) / (last_ns - first_ns));
    end

    $display("runner: done");
    $finish(0);
  end

endmodule
