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
  output logic busy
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

endmodule
