// ----------------------------------------------------------------------------
// clutank_cal_reset_tb.sv   unknown outputs of clutank_cal after reset
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module clutank_cal_reset_tb;

  // --------------------------------------------------------------------------
  // Scenarios
  // --------------------------------------------------------------------------

  // Scenario 0 has every input unknown and no reference clock, scenario 1
  // the same with the clock running. Scenarios 2 and 3 have random inputs
  // and a running div4, and the last begins a search on release.
  localparam int  SCENARIOS      = 4;
  localparam int  OUTPUT_BITS    = 9;
  localparam int  RESET_CYCLES   = 10;
  localparam int  RELEASE_CYCLES = 10;
  localparam real REF_HALF_NS    = 12.5;
  localparam real DIV4_HALF_NS   = 0.83;

  logic        clk_ref  [SCENARIOS];
  logic        rst_n    [SCENARIOS];
  logic        start    [SCENARIOS];
  logic        div4     [SCENARIOS];
  logic [16:0] target   [SCENARIOS];
  logic [4:0]  band     [SCENARIOS];
  logic        hold     [SCENARIOS];
  logic        busy     [SCENARIOS];
  logic        done     [SCENARIOS];
  logic        error    [SCENARIOS];

  for (genvar index = 0; index < SCENARIOS; index++) begin : scenario
    clutank_cal dut (
      .clk_ref (clk_ref[index]),
      .rst_n   (rst_n[index]),
      .start   (start[index]),
      .target  (target[index]),
      .div4    (div4[index]),
      .band    (band[index]),
      .hold    (hold[index]),
      .busy    (busy[index]),
      .done    (done[index]),
      .error   (error[index])
    );
  end

  // --------------------------------------------------------------------------
  // Clocks
  // --------------------------------------------------------------------------

  // The reference starts from an unknown level, as it would at power-up
  logic reference = 1'bx;
  logic divided   = 1'b0;

  initial begin
    #(5.0);
    reference = 1'b0;
    forever #(REF_HALF_NS) reference = ~reference;
  end

  initial begin
    #(7.0);
    forever #(DIV4_HALF_NS) divided = ~divided;
  end

  // --------------------------------------------------------------------------
  // Counting
  // --------------------------------------------------------------------------

  int unknown_outputs = 0;

  function automatic int count_unknown(input int index);
    logic [OUTPUT_BITS-1:0] outputs;
    int count;
    outputs = {band[index], hold[index], busy[index], done[index], error[index]};
    count   = 0;
    for (int position = 0; position < OUTPUT_BITS; position++)
      if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1)
        count++;
    return count;
  endfunction

  task automatic check(input string when);
    int count;
    for (int index = 0; index < SCENARIOS; index++) begin
      count = count_unknown(index);
      unknown_outputs += count;
      $display("scenario %0d %s: band %b hold %b busy %b done %b error %b, %0d unknown",
               index, when, band[index], hold[index], busy[index], done[index],
               error[index], count);
    end
  endtask

  // --------------------------------------------------------------------------
  // Sequence
  // --------------------------------------------------------------------------

  integer seed = 1957;

  always @* begin
    clk_ref[0] = 1'bx;
    clk_ref[1] = reference;
    clk_ref[2] = reference;
    clk_ref[3] = reference;
    div4[2]    = divided;
    div4[3]    = divided;
  end

  initial begin
    div4[0] = 1'bx;
    div4[1] = 1'bx;
    for (int index = 0; index < SCENARIOS; index++) begin
      rst_n[index]  = 1'bx;
      start[index]  = 1'bx;
      target[index] = 'x;
    end
    target[2] = 17'($random(seed));
    target[3] = 17'($random(seed));
    start[2]  = 1'b0;
    start[3]  = 1'b1;

    // power-on reset
    #(1.0);
    for (int index = 0; index < SCENARIOS; index++)
      rst_n[index] = 1'b0;
    #(RESET_CYCLES * 2.0 * REF_HALF_NS);
    check("in reset");

    // release with start low, except in the last scenario
    for (int index = 1; index < SCENARIOS; index++) begin
      if (start[index] !== 1'b1)
        start[index] = 1'b0;
      rst_n[index] = 1'b1;
    end
    #(RELEASE_CYCLES * 2.0 * REF_HALF_NS);
    check("after release");

    $display("reset_unknowns = %0d", unknown_outputs);
    $display("reset scenarios: %0d run", SCENARIOS);
    $finish(0);
  end

endmodule
