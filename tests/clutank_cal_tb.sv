// ----------------------------------------------------------------------------
// clutank_cal_tb.sv         band search testbench on the real-number model
// ----------------------------------------------------------------------------
`timescale 1ns / 1fs

module clutank_cal_tb;

  // --------------------------------------------------------------------------
  // Reference and limits
  // --------------------------------------------------------------------------

  localparam real REF_HALF_NS     = 12.5;
  localparam real REF_HZ          = 40.0e6;
  localparam int  WINDOW_CYCLES   = 48;
  localparam int  SHORT_CYCLES    = 24;     // bits 4, 3 and 2
  localparam int  SEARCH_CYCLES   = 269;
  localparam int  LIMIT_CYCLES    = 400;    // 10 us
  localparam int  TIMEOUT_CYCLES  = 30;
  localparam int  DISCHARGE_LIMIT = 400;
  localparam int  IDLE_BAND       = 16;
  localparam real CLAMP_LIMIT_V   = 0.020;
  localparam real BEYOND_HZ       = 100.0e6;

  // One count of div4 over the window, in oscillator hertz
  localparam real COUNT_HZ        = 4.0 * REF_HZ / WINDOW_CYCLES;

  // Trial codes of the short-window bits, and a target offset inside one
  // short-window count (6.7 MHz) of them
  int             short_codes[7]  = '{16, 8, 24, 4, 12, 20, 28};
  localparam real SHORT_OFFSET_HZ = 0.75 * 4.0 * REF_HZ / SHORT_CYCLES;

  // Start lands this far after a falling reference edge, away from any edge
  localparam real START_OFFSET_NS = 3.1;

  // --------------------------------------------------------------------------
  // Stimulus
  // --------------------------------------------------------------------------

  typedef enum int {TYPICAL, FAST_COLD, CLAMP_100NS, CLAMP_300NS} model_t;

  logic        clk_ref      = 1'b0;
  logic        rst_n        = 1'b0;
  logic        start        = 1'b0;
  logic        en           = 1'b0;
  logic        div4_stuck   = 1'b0;
  model_t      model        = TYPICAL;
  logic [16:0] target       = '0;
  real         tune_request = 0.0;

  logic        div4;
  logic [4:0]  band;
  logic        hold;
  logic        busy;
  logic        done;
  logic        error;

  always #(REF_HALF_NS) clk_ref = ~clk_ref;

  // --------------------------------------------------------------------------
  // Oscillator models
  // --------------------------------------------------------------------------

  // Only the selected model sees en and hold, so the others stay quiet
  logic [3:0] vco_en;
  logic [3:0] vco_hold;
  logic [3:0] vco_div4;
  real        vco_tune      [4];
  real        vco_frequency [4];

  always_comb
    for (int index = 0; index < 4; index++) begin
      vco_en[index]   = en && model == model_t'(index);
      vco_hold[index] = hold && model == model_t'(index);
    end

  clutank_vco_model #(.TABLES_ARG("tables"), .CLAMP_NS(50.0)) typical_vco (
    .en           (vco_en[TYPICAL]),
    .band         (band),
    .hold         (vco_hold[TYPICAL]),
    .tune_request (tune_request),
    .div4         (vco_div4[TYPICAL]),
    .tune         (vco_tune[TYPICAL]),
    .frequency    (vco_frequency[TYPICAL])
  );

  clutank_vco_model #(.TABLES_ARG("fast_tables"), .CLAMP_NS(50.0)) fast_vco (
    .en           (vco_en[FAST_COLD]),
    .band         (band),
    .hold         (vco_hold[FAST_COLD]),
    .tune_request (tune_request),
    .div4         (vco_div4[FAST_COLD]),
    .tune         (vco_tune[FAST_COLD]),
    .frequency    (vco_frequency[FAST_COLD])
  );

  clutank_vco_model #(.TABLES_ARG("tables"), .CLAMP_NS(100.0)) clamp_100_vco (
    .en           (vco_en[CLAMP_100NS]),
    .band         (band),
    .hold         (vco_hold[CLAMP_100NS]),
    .tune_request (tune_request),
    .div4         (vco_div4[CLAMP_100NS]),
    .tune         (vco_tune[CLAMP_100NS]),
    .frequency    (vco_frequency[CLAMP_100NS])
  );

  clutank_vco_model #(.TABLES_ARG("tables"), .CLAMP_NS(300.0)) clamp_300_vco (
    .en           (vco_en[CLAMP_300NS]),
    .band         (band),
    .hold         (vco_hold[CLAMP_300NS]),
    .tune_request (tune_request),
    .div4         (vco_div4[CLAMP_300NS]),
    .tune         (vco_tune[CLAMP_300NS]),
    .frequency    (vco_frequency[CLAMP_300NS])
  );

  assign div4 = div4_stuck ? 1'b0 : vco_div4[model];

  // --------------------------------------------------------------------------
  // Device under test
  // --------------------------------------------------------------------------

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
  logic watching = 1'b0;
  int   unknowns = 0;

  always @(band or hold or busy or done or error or negedge clk_ref)
    if (watching && outputs_unknown())
      unknowns = unknowns + 1;

  // --------------------------------------------------------------------------
  // Tune when the first count window opens
  // --------------------------------------------------------------------------

  logic window_seen = 1'b0;
  real  window_tune = 0.0;

  always @(posedge dut.run)
    if (!window_seen) begin
      window_seen = 1'b1;
      window_tune = vco_tune[model];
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
  // Model figures
  // --------------------------------------------------------------------------

  function automatic real half_vdd();
    case (model)
      FAST_COLD:   return fast_vco.half_vdd;
      CLAMP_100NS: return clamp_100_vco.half_vdd;
      CLAMP_300NS: return clamp_300_vco.half_vdd;
      default:     return typical_vco.half_vdd;
    endcase
  endfunction

  // Frequency at vdd/2, where the clamp holds the tune during the search
  function automatic real band_hz(input int code);
    case (model)
      FAST_COLD:   return fast_vco.frequency_at(code, fast_vco.half_vdd);
      CLAMP_100NS: return clamp_100_vco.frequency_at(code, clamp_100_vco.half_vdd);
      CLAMP_300NS: return clamp_300_vco.frequency_at(code, clamp_300_vco.half_vdd);
      default:     return typical_vco.frequency_at(code, typical_vco.half_vdd);
    endcase
  endfunction

  function automatic int nearest_band(input real goal_hz);
    int best;
    best = 0;
    for (int code = 1; code < 32; code++)
      if ($abs(band_hz(code) - goal_hz) < $abs(band_hz(best) - goal_hz))
        best = code;
    return best;
  endfunction

  // The nearest band, or its neighbour when the two lie within two counts.
  // Each of the two compared counts can be off by one, which is the
  // search's budget of half a step plus one count.
  function automatic logic band_expected(input int code, input real goal_hz);
    int best;
    best = nearest_band(goal_hz);
    if (code == best)
      return 1'b1;
    return (code == best - 1 || code == best + 1)
        && $abs(band_hz(code) - goal_hz) - $abs(band_hz(best) - goal_hz) < 2.0 * COUNT_HZ;
  endfunction

  function automatic real target_hz();
    return target * REF_HZ / 1024.0;
  endfunction

  function automatic string clamp_violation();
    if (!window_seen)
      return "no count window opened";
    if ($abs(window_tune - half_vdd()) > CLAMP_LIMIT_V)
      return $sformatf("tune %.4f V when the first count window opened, %.1f mV from vdd/2",
                       window_tune, 1.0e3 * (window_tune - half_vdd()));
    return "";
  endfunction

  // --------------------------------------------------------------------------
  // Search steps
  // --------------------------------------------------------------------------

  task automatic idle();
    start      = 1'b0;
    en         = 1'b0;
    div4_stuck = 1'b0;
    model      = TYPICAL;
    repeat (40) @(posedge clk_ref);
  endtask

  // Each search starts from a discharged tune, as at power-up
  task automatic raise_start(input real ratio);
    int cycles;
    cycles = 0;
    while (vco_tune[model] != 0.0 && cycles < DISCHARGE_LIMIT) begin
      @(posedge clk_ref);
      cycles = cycles + 1;
    end
    if (vco_tune[model] != 0.0)
      note($sformatf("tune still at %g V before the search", vco_tune[model]));

    target      = 17'($rtoi(ratio * 1024.0 + 0.5));
    window_seen = 1'b0;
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

  task automatic check_result(input int cycles);
    if (error !== 1'b0)
      note("error asserted");
    else if (!band_expected(band, target_hz()))
      note($sformatf("band %0d (%.4f GHz) for %.4f GHz, nearest is %0d (%.4f GHz)",
                     band, band_hz(band) / 1.0e9, target_hz() / 1.0e9,
                     nearest_band(target_hz()), band_hz(nearest_band(target_hz())) / 1.0e9));
    else if (cycles != SEARCH_CYCLES)
      note($sformatf("done after %0d reference cycles, expected %0d", cycles, SEARCH_CYCLES));
    else if (hold !== 1'b0 || busy !== 1'b0)
      note($sformatf("hold %b busy %b after done", hold, busy));
    else
      note(clamp_violation());
  endtask

  task automatic search_case(input string name, input real ratio, input model_t which = TYPICAL);
    int cycles;
    begin_case();
    model = which;
    raise_start(ratio);
    wait_done(cycles);
    if (reason == "")
      check_result(cycles);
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

  // The timeout must end the search within a few cycles of the first window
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
    else if (cycles > TIMEOUT_CYCLES)
      note($sformatf("done after %0d reference cycles, expected within %0d",
                     cycles, TIMEOUT_CYCLES));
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
    window_seen = 1'b0;
    en          = 1'b1;
    start       = 1'b1;
    wait_done(cycles);
    if (reason == "")
      check_result(cycles);
    finish_case("restart_2g350");
    idle();
  endtask

  // Band 31 at the fast corner gives the highest div4 rate the counter sees
  task automatic fast_case();
    int cycles;
    int expected_count;
    begin_case();
    model = FAST_COLD;
    raise_start(72.5);
    wait_done(cycles);
    expected_count = $rtoi(band_hz(31) / 4.0 * WINDOW_CYCLES / REF_HZ + 0.5);
    if (reason == "")
      check_result(cycles);
    if (reason == "" && band !== 5'd31)
      note($sformatf("band %0d, the count check needs band 31", band));
    if (reason == "" && (dut.count_ref > expected_count + 1 || dut.count_ref + 1 < expected_count))
      note($sformatf("count %0d in band 31, expected %0d", dut.count_ref, expected_count));
    finish_case("count_fast_cold");
    idle();
  endtask

  // The clamp check must catch a clamp too slow for the first window
  task automatic slow_clamp_case();
    int cycles;
    begin_case();
    model = CLAMP_300NS;
    raise_start(61.25);
    wait_done(cycles);
    if (clamp_violation() == "")
      note($sformatf("tune %.4f V at the first count window passed the clamp check",
                     window_tune));
    finish_case("clamp_300ns");
    idle();
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  initial begin
    wait (typical_vco.loaded && fast_vco.loaded && clamp_100_vco.loaded && clamp_300_vco.loaded);

    reset_case();
    search_case("ordinary_2g450", 61.25);
    search_case("target_2g555", 63.875);
    search_case("target_2g560", 64.0);
    search_case("target_2g600", 65.0);
    search_case("band0_end", band_hz(0) / REF_HZ);
    search_case("band31_end", band_hz(31) / REF_HZ);
    search_case("below_band0", (band_hz(0) - BEYOND_HZ) / REF_HZ);
    search_case("above_band31", (band_hz(31) + BEYOND_HZ) / REF_HZ);
    for (int step = 0; step <= 30; step++)
      search_case($sformatf("sweep_%0dmhz", 2300 + 10 * step), (2300.0 + 10.0 * step) / 40.0);
    // Targets within one short-window count of each code that bits 4, 3
    // and 2 count, on either side, where that bit's decision may go
    // either way
    foreach (short_codes[i])
      for (int side = -1; side <= 1; side += 2)
        search_case($sformatf("short_%0d_%s", short_codes[i], side < 0 ? "below" : "above"),
                    (band_hz(short_codes[i]) + side * SHORT_OFFSET_HZ) / REF_HZ);
    stuck_case();
    restart_case();
    fast_case();
    search_case("clamp_100ns", 61.25, CLAMP_100NS);
    slow_clamp_case();

    $display("failures = %0d", cases_failed);
    $display("logic cases: %0d run, %0d failed", cases_run, cases_failed);
    $finish(0);
  end

endmodule
