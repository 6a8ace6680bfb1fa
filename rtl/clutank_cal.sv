// ----------------------------------------------------------------------------
// clutank_cal.sv            band search state machine
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module clutank_cal (
  input  logic        clk_ref,
  input  logic        rst_n,
  input  logic        start,
  input  logic [16:0] target,
  input  logic        div4,
  output logic [4:0]  band,
  output logic        hold,
  output logic        busy,
  output logic        done,
  output logic        error
);

  // --------------------------------------------------------------------------
  // Schedule in reference cycles
  // --------------------------------------------------------------------------

  // hold leads the first count by sixteen cycles (400 ns), so a clamp of
  // 100 ns settles the tune within 20 mV of vdd/2 before it
  localparam logic [5:0] AMPLITUDE_CYCLES = 6'd14;
  localparam logic [5:0] SETTLE_CYCLES    = 6'd2;
  localparam logic [5:0] WINDOW_CYCLES    = 6'd48;
  localparam logic [5:0] SHORT_CYCLES     = 6'd24;
  localparam logic [2:0] SHORT_TRIALS     = 3'd3;
  localparam logic [5:0] CROSS_CYCLES     = 6'd4;
  localparam logic [5:0] EDGE_TIMEOUT     = 6'd8;
  localparam logic [5:0] ACK_TIMEOUT      = 6'd8;
  localparam logic [2:0] LAST_TRIAL       = 3'd5;

  localparam logic [4:0] IDLE_BAND        = 5'd16;

  typedef enum logic [2:0] {
    IDLE,
    AMPLITUDE,
    SETTLE,
    COUNT,
    CROSS,
    FINISHED
  } state_t;

  // --------------------------------------------------------------------------
  // Abort and reset synchronizer
  // --------------------------------------------------------------------------

  logic       abort_n;
  logic [1:0] reset_sync;
  logic       reset_n;

  // start doubles as an asynchronous reset of both clock domains, so every
  // rising edge begins a fresh search. While it is low, band rests at the
  // first trial code and the oscillator starts up in the band counted first.
  assign abort_n = rst_n & start;

  always_ff @(posedge clk_ref or negedge abort_n) begin
    if (!abort_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // --------------------------------------------------------------------------
  // Counter and acknowledge
  // --------------------------------------------------------------------------

  logic        clear;
  logic        run;
  logic [11:0] count;
  logic        ack;
  logic [1:0]  ack_sync;

  clutank_counter counter (
    .div4    (div4),
    .reset_n (abort_n),
    .clear   (clear),
    .run     (run),
    .count   (count),
    .ack     (ack)
  );

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n)
      ack_sync <= 2'b00;
    else
      ack_sync <= {ack_sync[0], ack};
  end

  // --------------------------------------------------------------------------
  // Count comparison
  // --------------------------------------------------------------------------

  // Counts are scaled by 1024 and the target by W/4 = 12 so that every
  // fraction bit of the 7.10 target is kept. Bits 4, 3 and 2 count over
  // half the window, and their count is scaled by 2048 instead. A wrong
  // decision there leaves the search on that trial code or its neighbour,
  // which the full windows of bits 1 and 0 and the neighbour step resolve.
  // Half a window holds at most 400 counts below 2.7 GHz, so eleven bits
  // of it suffice.
  logic        short_window;
  logic [11:0] count_ref;
  logic [21:0] scaled_count;
  logic [21:0] scaled_target;
  logic        above;
  logic [4:0]  last_code;
  logic [11:0] last_count;
  logic [21:0] last_distance;
  logic [21:0] this_distance;
  logic [4:0]  nearest_code;

  assign scaled_count  = short_window ? {count_ref[10:0], 11'd0} : {count_ref, 10'd0};
  assign scaled_target = 22'(target) * 22'd12;
  assign above         = scaled_count > scaled_target;

  assign this_distance = above ? scaled_count - scaled_target
                               : scaled_target - scaled_count;

  assign last_distance = ({last_count, 10'd0} > scaled_target)
                       ? {last_count, 10'd0} - scaled_target
                       : scaled_target - {last_count, 10'd0};

  // A tie keeps the higher code
  always_comb begin
    if (this_distance < last_distance)
      nearest_code = band;
    else if (last_distance < this_distance)
      nearest_code = last_code;
    else
      nearest_code = (band > last_code) ? band : last_code;
  end

  // --------------------------------------------------------------------------
  // Search state machine
  // --------------------------------------------------------------------------

  state_t     state;
  logic [5:0] cycle;
  logic [2:0] trial;
  logic [4:0] code;
  logic       captured;
  logic [4:0] next_code;
  logic [4:0] next_bit;

  assign short_window = trial < SHORT_TRIALS;

  always_comb begin
    next_code = above ? code : band;
    next_bit  = 5'b01000 >> trial;
  end

  always_ff @(posedge clk_ref or negedge reset_n) begin
    if (!reset_n) begin
      state      <= IDLE;
      cycle      <= '0;
      trial      <= '0;
      code       <= '0;
      captured   <= 1'b0;
      count_ref  <= '0;
      last_code  <= '0;
      last_count <= '0;
      band       <= IDLE_BAND;
      clear      <= 1'b0;
      run        <= 1'b0;
      hold       <= 1'b0;
      busy       <= 1'b0;
      done       <= 1'b0;
      error      <= 1'b0;
    end else begin
      case (state)

        IDLE: begin
          state <= AMPLITUDE;
          cycle <= '0;
          hold  <= 1'b1;
          busy  <= 1'b1;
        end

        AMPLITUDE: begin
          if (cycle == AMPLITUDE_CYCLES - 1'b1) begin
            state <= SETTLE;
            cycle <= '0;
            clear <= 1'b1;
          end else begin
            cycle <= cycle + 1'b1;
          end
        end

        // Clear is dropped a cycle before run rises to avoid a race
        // between the two synchronizers.
        SETTLE: begin
          clear <= 1'b0;
          if (cycle == SETTLE_CYCLES - 1'b1) begin
            state <= COUNT;
            cycle <= '0;
            run   <= 1'b1;
          end else begin
            cycle <= cycle + 1'b1;
          end
        end

        // The run echo returning proves that div4 is toggling
        COUNT: begin
          if (cycle == EDGE_TIMEOUT - 1'b1 && !ack_sync[1]) begin
            state <= FINISHED;
            band  <= IDLE_BAND;
            run   <= 1'b0;
            hold  <= 1'b0;
            busy  <= 1'b0;
            done  <= 1'b1;
            error <= 1'b1;
          end else if (cycle == (short_window ? SHORT_CYCLES : WINDOW_CYCLES) - 1'b1) begin
            state    <= CROSS;
            cycle    <= '0;
            run      <= 1'b0;
            captured <= 1'b0;
          end else begin
            cycle <= cycle + 1'b1;
          end
        end

        CROSS: begin
          cycle <= cycle + 1'b1;

          if (!ack_sync[1] && !captured) begin
            count_ref <= count;
            captured  <= 1'b1;
          end

          if (captured && cycle >= CROSS_CYCLES - 1'b1) begin
            cycle <= '0;
            trial <= trial + 1'b1;

            // Bit decisions
            if (trial < LAST_TRIAL - 1'b1) begin
              state <= SETTLE;
              clear <= 1'b1;
              code  <= next_code;
              band  <= next_code | next_bit;

            // Neighbour on the target's side
            end else if (trial == LAST_TRIAL - 1'b1) begin
              state      <= SETTLE;
              clear      <= 1'b1;
              last_code  <= band;
              last_count <= count_ref;
              // At either end of the bank the same code is counted again
              if (above && band != 5'd0)
                band <= band - 1'b1;
              else if (!above && band != 5'd31)
                band <= band + 1'b1;

            // Nearer of the last two
            end else begin
              state <= FINISHED;
              band  <= nearest_code;
              hold  <= 1'b0;
              busy  <= 1'b0;
              done  <= 1'b1;
            end

          end else if (!captured && cycle == ACK_TIMEOUT - 1'b1) begin
            state <= FINISHED;
            band  <= IDLE_BAND;
            hold  <= 1'b0;
            busy  <= 1'b0;
            done  <= 1'b1;
            error <= 1'b1;
          end
        end

        FINISHED: ;

        default: begin
          state <= FINISHED;
          band  <= IDLE_BAND;
          hold  <= 1'b0;
          busy  <= 1'b0;
          done  <= 1'b1;
          error <= 1'b1;
        end

      endcase
    end
  end

endmodule
