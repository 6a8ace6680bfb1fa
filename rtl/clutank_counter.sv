// ----------------------------------------------------------------------------
// clutank_counter.sv        div4 edge counter with handshake
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module clutank_counter (
  input  logic        div4,
  input  logic        reset_n,
  input  logic        clear,
  input  logic        run,
  output logic [11:0] count,
  output logic        ack
);

  // --------------------------------------------------------------------------
  // Synchronizers on the ungated div4
  // --------------------------------------------------------------------------

  logic [1:0] reset_sync;
  logic       div4_reset_n;
  logic [1:0] clear_sync;
  logic [1:0] run_sync;

  always_ff @(posedge div4 or negedge reset_n) begin
    if (!reset_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign div4_reset_n = reset_sync[1];

  always_ff @(posedge div4 or negedge div4_reset_n) begin
    if (!div4_reset_n) begin
      clear_sync <= 2'b00;
      run_sync   <= 2'b00;
      ack        <= 1'b0;
    end else begin
      clear_sync <= {clear_sync[0], clear};
      run_sync   <= {run_sync[0], run};
      ack        <= run_sync[1];
    end
  end

  // --------------------------------------------------------------------------
  // Gated prescaler
  // --------------------------------------------------------------------------

  logic       gated_div4;
  logic       count_reset_n;
  logic [1:0] ring;
  logic [1:0] prescale;
  logic [9:0] upper;

  clutank_clock_gate clock_gate (
    .CLK  (div4),
    .GATE (run_sync[1]),
    .GCLK (gated_div4)
  );

  // Clear is applied as an asynchronous reset because the gated clock is
  // stopped whenever clear is high. It is released a reference cycle before
  // run rises, so no gated edge comes near its recovery time.
  assign count_reset_n = div4_reset_n & ~clear_sync[1];

  // The prescaler is a two-bit Johnson ring (00, 01, 11, 10), so no gate
  // but an inverter lies between its registers at div4. Its MSB is already the
  // binary MSB, and the LSB is decoded on the way to the reference domain.
  always_ff @(posedge gated_div4 or negedge count_reset_n) begin
    if (!count_reset_n)
      ring <= 2'b00;
    else
      ring <= {ring[0], ~ring[1]};
  end

  assign prescale = {ring[1], ring[1] ^ ring[0]};

  // --------------------------------------------------------------------------
  // Upper count
  // --------------------------------------------------------------------------

  logic prescale_clock;

  // The prescaler MSB drives its own clock buffer, where the flow declares the
  // divided clock. A generated clock on the register's own output stops the
  // clock tree builder.
  clutank_clock_buffer clock_buffer (
    .A (ring[1]),
    .X (prescale_clock)
  );

  // The upper count advances on the falling edge of the prescaler MSB, which
  // is the 3-to-0 wrap, so {upper, prescale} is the plain edge count.
  always_ff @(negedge prescale_clock or negedge count_reset_n) begin
    if (!count_reset_n)
      upper <= 10'd0;
    else
      upper <= upper + 10'd1;
  end

  assign count = {upper, prescale};

endmodule
