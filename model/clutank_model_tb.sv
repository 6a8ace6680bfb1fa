// ----------------------------------------------------------------------------
// clutank_model_tb.sv       tuning curves and band searches on the model
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module clutank_model_tb;

  // --------------------------------------------------------------------------
  // Reference, sweep and limits
  // --------------------------------------------------------------------------

  localparam real REF_HALF_NS     = 12.5;
  localparam real REF_HZ          = 40.0e6;
  localparam real CLAMP_NS        = 50.0;

  localparam int  CURVE_STEPS     = 80;
  localparam real CURVE_LOW_V     = 0.50;
  localparam real CURVE_STEP_V    = 0.01;

  localparam int  TARGETS         = 61;
  localparam real TARGET_LOW_HZ   = 2.300e9;
  localparam real TARGET_STEP_HZ  = 5.0e6;

  localparam int  LIMIT_CYCLES    = 600;
  localparam int  DISCHARGE_LIMIT = 400;

  // Start lands this far after a falling reference edge, away from any edge
  localparam real START_OFFSET_NS = 3.1;

  // --------------------------------------------------------------------------
  // Oscillator model and band search
  // --------------------------------------------------------------------------

  logic        clk_ref      = 1'b0;
  logic        rst_n        = 1'b0;
  logic        start        = 1'b0;
  logic        en           = 1'b0;
  logic [16:0] target       = '0;
  real         tune_request = 0.0;

  logic        div4;
  logic [4:0]  band;
  logic        hold;
  logic        busy;
  logic        done;
  logic        error;
  real         tune;
  real         frequency;

  always #(REF_HALF_NS) clk_ref = ~clk_ref;

  clutank_vco_model #(.CLAMP_NS(CLAMP_NS)) vco (
    .en           (en),
    .band         (band),
    .hold         (hold),
    .tune_request (tune_request),
    .div4         (div4),
    .tune         (tune),
    .frequency    (frequency)
  );

  clutank_cal dut (
    .clk_ref (clk_ref),
    .rst_n   (rst_n),
    .start   (start),
    .target  (target),
    .div4    (div4),
    .band    (band),
    .hold    (hold),
    .busy    (busy),
    .done    (done),
    .error   (error)
  );

  // --------------------------------------------------------------------------
  // Tune at the first count window and time of done
  // --------------------------------------------------------------------------

  bit  window_seen = 1'b0;
  real window_tune = 0.0;
  real done_ns     = 0.0;

  always @(posedge done)
    done_ns = $realtime;

  always @(posedge dut.run)
    if (!window_seen) begin
      window_seen = 1'b1;
      window_tune = tune;
    end

  // --------------------------------------------------------------------------
  // Curves and searches
  // --------------------------------------------------------------------------

  task automatic search(input real target_hz);
    int  cycles;
    real started_ns;

    // Every search starts from a discharged tune, as at power-up
    cycles = 0;
    while (tune != 0.0 && cycles < DISCHARGE_LIMIT) begin
      @(posedge clk_ref);
      cycles++;
    end
    if (tune != 0.0)
      $fatal(1, "clutank_model_tb: tune still at %g V before the search", tune);

    target      = 17'($rtoi(target_hz / REF_HZ * 1024.0 + 0.5));
    window_seen = 1'b0;
    @(negedge clk_ref);
    #(START_OFFSET_NS);
    en         = 1'b1;
    start      = 1'b1;
    started_ns = $realtime;

    cycles = 0;
    while (done !== 1'b1 && cycles < LIMIT_CYCLES) begin
      @(posedge clk_ref);
      cycles++;
    end

    if (done === 1'b1)
      $display("search %.0f %0d %.3f %0d", target_hz, band, done_ns - started_ns,
               error === 1'b1);
    else
      $display("search %.0f %0d none %0d", target_hz, band, error === 1'b1);
    if (window_seen)
      $display("tune_at_first_count_v %.0f %.6f", target_hz, window_tune);
    else
      $display("tune_at_first_count_v %.0f none", target_hz);

    en    = 1'b0;
    start = 1'b0;
  endtask

  initial begin
    wait (vco.loaded);

    for (int code = 0; code < 32; code++)
      for (int step = 0; step <= CURVE_STEPS; step++)
        $display("curve %0d %.2f %.1f", code, CURVE_LOW_V + step * CURVE_STEP_V,
                 vco.frequency_at(code, CURVE_LOW_V + step * CURVE_STEP_V));

    repeat (4) @(posedge clk_ref);
    rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);

    for (int index = 0; index < TARGETS; index++)
      search(TARGET_LOW_HZ + index * TARGET_STEP_HZ);

    $display("runner: done");
    $finish(0);
  end

endmodule
