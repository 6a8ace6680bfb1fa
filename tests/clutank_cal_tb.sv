// ----------------------------------------------------------------------------
// clutank_cal_tb.sv         band search testbench on the VCO stand-in
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module clutank_cal_tb;

  // --------------------------------------------------------------------------
  // Reference and limits
  // --------------------------------------------------------------------------

  localparam real REF_HALF_NS     = 12.5;
  localparam real REF_MHZ         = 40.0;
  localparam int  WINDOW_CYCLES   = 48;
  localparam int  SEARCH_CYCLES   = 340;
  localparam int  LIMIT_CYCLES    = 400;    // 10 us
  localparam int  IDLE_BAND       = 16;
  localparam real FAST_BAND0_CAP  = 1.905e-12;

  // Start lands this far after a falling reference edge, away from any edge
  localparam real START_OFFSET_NS = 3.1;

  // --------------------------------------------------------------------------
  // Stimulus and device under test
  // --------------------------------------------------------------------------

  logic        clk_ref    = 1'b0;
  logic        rst_n      = 1'b0;
  logic        start      = 1'b0;
  logic        en         = 1'b0;
  logic        div4_stuck = 1'b0;
  logic        use_fast   = 1'b0;
  logic [16:0] target     = '0;

  logic        slow_div4;
  logic        fast_div4;
  logic        div4;
  logic [4:0]  band;
  logic        hold;
  logic        busy;
  logic        done;
  logic        error;

  always #(REF_HALF_NS) clk_ref = ~clk_ref;

  clutank_vco_standin vco (
    .en   (en),
    .band (band),
    .div4 (slow_div4)
  );

  clutank_vco_standin #(.BAND0_CAP(FAST_BAND0_CAP)) fast_vco (
    .en   (en),
    .band (band),
    .div4 (fast_div4)
  );

  assign div4 = div4_stuck ? 1'b0 : (use_fast ? fast_div4 : slow_div4);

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
  // Unknown output monitor
  // --------------------------------------------------------------------------

  // Icarus 13 returns 1 from $isunknown on a concatenation even when every
  // bit is known, so the reduction XOR is tested instead.
  function automatic logic outputs_unknown();
    return (^{band, hold, busy, done, error}) === 1'bx;
  endfunction

  // Counting starts once the first reset has reached every output
  logic watching       = 1'b0;
  int   unknowns       = 0;
  int   reset_unknowns = 0;

  always @(band or hold or busy or done or error or negedge clk_ref) begin
    if (watching && outputs_unknown()) begin
      unknowns       = unknowns + 1;
      reset_unknowns = reset_unknowns + 1;
    end
  end

  // --------------------------------------------------------------------------
  // Bookkeeping
  // --------------------------------------------------------------------------

  int    cases_run    = 0;
  int    cases_failed = 0;
  string reason;

  task automatic finish_case(input string name);
    if (reason == "" && unknowns != 0)
      reason = $sformatf("%0d unknown output samples", unknowns);
    cases_run = cases_run + 1;
    if (reason == "") begin
      $display("case %s: pass", name);
    end else begin
      cases_failed = cases_failed + 1;
      $display("case %s: FAIL %s", name, reason);
    end
  endtask

  task automatic begin_case();
    reason   = "";
    unknowns = 0;
  endtask

  task automatic note(input string text);
    if (reason == "")
      reason = text;
  endtask

  // --------------------------------------------------------------------------
  // Expected band
  // --------------------------------------------------------------------------

  function automatic real band_ghz(input int code);
    return (use_fast ? fast_vco.band_frequency(code) : vco.band_frequency(code)) / 1.0e9;
  endfunction

  function automatic int nearest_band(input real ratio);
    real goal;
    int  best;
    goal = ratio * REF_MHZ / 1.0e3;
    best = 0;
    for (int code = 1; code < 32; code++)
      if ($abs(band_ghz(code) - goal) < $abs(band_ghz(best) - goal))
        best = code;
    return best;
  endfunction

  // --------------------------------------------------------------------------
  // Search steps
  // --------------------------------------------------------------------------

  task automatic idle();
    start      = 1'b0;
    en         = 1'b0;
    div4_stuck = 1'b0;
    use_fast   = 1'b0;
    repeat (40) @(posedge clk_ref);
  endtask

  task automatic raise_start(input real ratio);
    target = 17'($rtoi(ratio * 1024.0));
    @(negedge clk_ref);
    #(START_OFFSET_NS);
    en    = 1'b1;
    start = 1'b1;
  endtask

  // Counts reference edges from start to done and checks hold and busy on the way
  task automatic wait_done(output int cycles);
    cycles = 0;
    while (done !== 1'b1 && cycles < LIMIT_CYCLES) begin
      @(posedge clk_ref);
      #1;
      cycles = cycles + 1;
      if (done !== 1'b1 && cycles > 4 && (hold !== 1'b1 || busy !== 1'b1))
        note($sformatf("hold %b busy %b at cycle %0d of the search", hold, busy, cycles));
    end
    if (done !== 1'b1)
      note($sformatf("no done within %0d reference cycles", LIMIT_CYCLES));
  endtask

  task automatic check_result(input real ratio, input int cycles);
    int expected;
    expected = nearest_band(ratio);
    if (error !== 1'b0)
      note("error asserted");
    else if (band !== 5'(expected))
      note($sformatf("band %0d (%.4f GHz), nearest is %0d (%.4f GHz)",
                     band, band_ghz(band), expected, band_ghz(expected)));
    else if (cycles != SEARCH_CYCLES)
      note($sformatf("done after %0d reference cycles, expected %0d", cycles, SEARCH_CYCLES));
    else if (hold !== 1'b0 || busy !== 1'b0)
      note($sformatf("hold %b busy %b after done", hold, busy));
  endtask

  task automatic search_case(input string name, input real ratio);
    int cycles;
    begin_case();
    raise_start(ratio);
    wait_done(cycles);
    if (reason == "")
      check_result(ratio, cycles);
    finish_case(name);
    idle();
  endtask

  // --------------------------------------------------------------------------
  // Cases
  // --------------------------------------------------------------------------

  // rst_n is low from time zero, then falls again in the middle of a search
  task automatic reset_case();
    begin_case();
    repeat (2) @(posedge clk_ref);
    #1;
    watching = 1'b1;
    if (outputs_unknown())
      note("unknown output two reference cycles into reset");
    else if (band !== 5'(IDLE_BAND) || {hold, busy, done, error} !== 4'b0000)
      note($sformatf("band %0d hold %b busy %b done %b error %b in reset",
                     band, hold, busy, done, error));

    rst_n = 1'b1;
    raise_start(61.25);
    repeat (40) @(posedge clk_ref);
    if (hold !== 1'b1 || busy !== 1'b1)
      note("no search under way after rst_n rose");

    @(negedge clk_ref);
    rst_n = 1'b0;
    #1;
    if (band !== 5'(IDLE_BAND) || {hold, busy, done, error} !== 4'b0000)
      note($sformatf("band %0d hold %b busy %b done %b error %b 1 ns after rst_n fell",
                     band, hold, busy, done, error));
    repeat (4) @(posedge clk_ref);
    rst_n = 1'b1;
    finish_case("reset");
    idle();
  endtask

  task automatic stuck_case();
    int cycles;
    begin_case();
    div4_stuck = 1'b1;
    raise_start(61.25);
    cycles = 0;
    while (done !== 1'b1 && cycles < LIMIT_CYCLES) begin
      @(posedge clk_ref);
      #1;
      cycles = cycles + 1;
    end
    if (done !== 1'b1)
      note($sformatf("no done within %0d reference cycles", LIMIT_CYCLES));
    else if (error !== 1'b1)
      note("done without error");
    else if (hold !== 1'b0 || busy !== 1'b0)
      note($sformatf("hold %b busy %b after the error", hold, busy));
    finish_case("div4_low");
    idle();
  endtask

  // en and start fall 1.0 us into the search and rise again at 5.0 us
  task automatic restart_case();
    int  cycles;
    real raised;
    begin_case();
    raise_start(58.75);
    raised = $realtime;
    #(1.0e3);
    en    = 1'b0;
    start = 1'b0;
    #1;
    if ({hold, busy, done, error} !== 4'b0000 || band !== 5'(IDLE_BAND))
      note($sformatf("band %0d hold %b busy %b done %b error %b after the abort",
                     band, hold, busy, done, error));
    #(raised + 5.0e3 - $realtime);
    en    = 1'b1;
    start = 1'b1;
    wait_done(cycles);
    if (reason == "")
      check_result(58.75, cycles);
    finish_case("restart_2g350");
    idle();
  endtask

  // Band 31 of the fast stand-in runs at 2.90 GHz, so div4 is 725 MHz
  task automatic fast_case();
    int cycles;
    int expected_count;
    begin_case();
    use_fast = 1'b1;
    raise_start(72.5);
    wait_done(cycles);
    expected_count = $rtoi(band_ghz(31) * 1.0e3 / 4.0 * WINDOW_CYCLES / REF_MHZ + 0.5);
    if (reason == "")
      check_result(72.5, cycles);
    if (reason == "" && (dut.count_ref > expected_count + 1 || dut.count_ref + 1 < expected_count))
      note($sformatf("count %0d in band 31, expected %0d", dut.count_ref, expected_count));
    finish_case("count_725mhz");
    idle();
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    reset_case();
    search_case("ordinary_2g450", 61.25);
    search_case("target_2g555", 63.875);
    search_case("target_2g560", 64.0);
    search_case("target_2g600", 65.0);
    search_case("below_band0", 54.0);
    search_case("above_band31", 69.0);
    stuck_case();
    restart_case();
    fast_case();

    $display("reset_unknowns = %0d", reset_unknowns);
    $display("failures = %0d", cases_failed);
    $display("logic cases: %0d run, %0d failed", cases_run, cases_failed);
    $finish;
  end

endmodule
