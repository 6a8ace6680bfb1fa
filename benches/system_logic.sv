// ----------------------------------------------------------------------------
// system_logic.sv           calibration logic for ngspice d_cosim
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

// d_cosim maps the vectors of its instance onto these ports in the order in
// which they are declared, inputs first. Every port is a single bit so that
// no bit order within a vector has to be assumed.
module system_logic (
  input  logic clk_ref,
  input  logic start,
  input  logic div4,
  output logic band0,
  output logic band1,
  output logic band2,
  output logic band3,
  output logic band4,
  output logic hold,
  output logic done,
  output logic error,
  output logic busy,
  output logic tune_low,
  output logic tune_high
);

  // N.F 61.25 in 7.10 format, 2.45 GHz from the 40 MHz reference
  localparam logic [16:0] TARGET = 17'd62720;

  logic [4:0] band;

  clutank_cal calibration (
    .clk_ref (clk_ref),
    .rst_n   (1'b1),
    .start   (start),
    .target  (TARGET),
    .div4    (div4),
    .band    (band),
    .hold    (hold),
    .busy    (busy),
    .done    (done),
    .error   (error)
  );

  assign {band4, band3, band2, band1, band0} = band;

  // Synthesizer stand-in: after done rises the loop filter is left at
  // mid-rail for 5 reference cycles, then driven to 0.5 V for 4 and to
  // 1.3 V from then on.
  logic [3:0] cycles;
  logic       done_seen;

  always_ff @(posedge clk_ref) begin
    if (!done) begin
      cycles    <= '0;
      done_seen <= 1'b0;
    end else begin
      done_seen <= 1'b1;
      if (done_seen && cycles != 4'd15)
        cycles <= cycles + 4'd1;
    end
  end

  assign tune_low  = done_seen && cycles >= 4'd5 && cycles < 4'd9;
  assign tune_high = done_seen && cycles >= 4'd9;

endmodule
