// ---------------------------------------------------------------------------
// winlux_test.sv    Production test logic for the receiver
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// ---------------------------------------------------------------------------
// winlux_test_checker    PRBS7 lock and error count
// ---------------------------------------------------------------------------
module winlux_test_checker #(
  parameter int LOCK_RUN   = 16,
  parameter int LOCK_LIMIT = 381
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       data,
  output logic       finished,
  output logic [7:0] errors
);

  localparam int WINDOW        = 127;
  localparam int RUN_WIDTH     = $clog2(LOCK_RUN + 1);
  localparam int SEARCH_WIDTH  = $clog2(LOCK_LIMIT + 1);

  logic [6:0]              history;
  logic [6:0]              reference;
  logic [RUN_WIDTH-1:0]    streak;
  logic [SEARCH_WIDTH-1:0] searched;
  logic [6:0]              counted;
  logic                    locked;

  wire predicted = history[5] ^ history[6];
  wire expected  = reference[5] ^ reference[6];

  // A zero history predicts zero, so a stuck-low input would match forever.
  wire agrees    = (history != 7'd0) && (data == predicted);
  wire lock_now  = agrees && (streak == RUN_WIDTH'(LOCK_RUN - 1));

  // Received history
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      history <= 7'd0;
    else
      history <= {history[5:0], data};

  // Lock search and counted window
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      reference <= 7'd0;
      streak    <= '0;
      searched  <= '0;
      counted   <= 7'd0;
      locked    <= 1'b0;
      finished  <= 1'b0;
      errors    <= 8'd0;
    end else if (!run) begin
      reference <= 7'd0;
      streak    <= '0;
      searched  <= '0;
      counted   <= 7'd0;
      locked    <= 1'b0;
      finished  <= 1'b0;
      errors    <= 8'd0;
    end else if (!finished) begin
      if (!locked) begin
        streak   <= agrees ? streak + 1'b1 : '0;
        searched <= searched + 1'b1;
        if (lock_now) begin
          locked    <= 1'b1;
          reference <= {history[5:0], data};
        end else if (searched == SEARCH_WIDTH'(LOCK_LIMIT - 1)) begin
          finished <= 1'b1;
          errors   <= 8'd255;
        end
      end else begin
        reference <= {reference[5:0], expected};
        counted   <= counted + 1'b1;
        if (data != expected && errors != 8'd255)
          errors <= errors + 1'b1;
        if (counted == 7'(WINDOW - 1))
          finished <= 1'b1;
      end
    end

endmodule

// ---------------------------------------------------------------------------
// winlux_test_rank    best code from the eight counts
// ---------------------------------------------------------------------------
module winlux_test_rank (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        launch,
  input  logic [63:0] counts,
  output logic        busy,
  output logic [2:0]  best
);

  // The codes are scanned one a cycle, so the eight-way compare costs one
  // comparator. A lower count restarts the run statistics, and every run at
  // the final minimum lies after its first occurrence, so one pass is enough.
  logic [2:0] index;
  logic [7:0] lowest;
  logic [3:0] length;
  logic [2:0] first;
  logic [3:0] widest;
  logic [2:0] widest_first;

  logic [7:0] value;
  logic [7:0] lowest_next;
  logic [3:0] length_next;
  logic [2:0] first_next;
  logic [3:0] widest_next;
  logic [2:0] widest_first_next;

  assign value = counts[8*index +: 8];

  // Scan step
  always_comb begin
    lowest_next       = lowest;
    length_next       = length;
    first_next        = first;
    widest_next       = widest;
    widest_first_next = widest_first;

    if (index == 3'd0 || value < lowest) begin
      lowest_next       = value;
      length_next       = 4'd1;
      first_next        = index;
      widest_next       = 4'd1;
      widest_first_next = index;
    end else if (value == lowest) begin
      length_next = length + 4'd1;
      if (length == 4'd0)
        first_next = index;
      if (length_next >= widest) begin
        widest_next       = length_next;
        widest_first_next = (length == 4'd0) ? index : first;
      end
    end else begin
      length_next = 4'd0;
    end
  end

  // Scan registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      busy         <= 1'b0;
      index        <= 3'd0;
      lowest       <= 8'd0;
      length       <= 4'd0;
      first        <= 3'd0;
      widest       <= 4'd0;
      widest_first <= 3'd0;
      best         <= 3'd0;
    end else if (launch) begin
      busy  <= 1'b1;
      index <= 3'd0;
    end else if (busy) begin
      lowest       <= lowest_next;
      length       <= length_next;
      first        <= first_next;
      widest       <= widest_next;
      widest_first <= widest_first_next;
      index        <= index + 3'd1;
      if (index == 3'd7) begin
        busy <= 1'b0;
        // Half-integer centre rounds up
        best <= 3'(widest_first_next + (widest_next >> 1));
      end
    end

endmodule

// ---------------------------------------------------------------------------
// winlux_test    test-mode controller
// ---------------------------------------------------------------------------
// SETTLE covers five times the chain's slowest time constant at its slowest
// corner, the low-pass reference's 2.77 us at ss_hot, in 5 ns cycles.
module winlux_test #(
  parameter int SETTLE     = 3072,
  parameter int LOCK_RUN   = 16,
  parameter int LOCK_LIMIT = 381
) (
  input  logic       tclk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       start,
  input  logic       sweep,
  input  logic [2:0] code,
  input  logic       rx_data,
  output logic       tx_bit,
  output logic [2:0] code_sel,
  output logic       sdo,
  output logic       done
);

  localparam int FRAME        = 67;
  localparam int SETTLE_WIDTH = $clog2(SETTLE + 1);

  typedef enum logic [2:0] {
    IDLE,
    SETTLING,
    MEASURING,
    LAUNCHING,
    RANKING,
    SENDING,
    FINISHED
  } state_t;

  state_t                  state;
  logic [SETTLE_WIDTH-1:0] timer;
  logic [2:0]              code_under_test;
  logic [7:0]              counts [8];
  logic [6:0]              position;

  // -------------------------------------------------------------------------
  // Reset
  // -------------------------------------------------------------------------
  // Assertion is asynchronous and release is re-timed to tclk, so no flop
  // sees rst_n rise close to its clock edge.
  logic reset_early, reset_n;

  always_ff @(posedge tclk or negedge rst_n)
    if (!rst_n) begin
      reset_early <= 1'b0;
      reset_n     <= 1'b0;
    end else begin
      reset_early <= 1'b1;
      reset_n     <= reset_early;
    end

  // -------------------------------------------------------------------------
  // PRBS7 transmitter
  // -------------------------------------------------------------------------
  logic [6:0] pattern;
  wire        next_bit = pattern[5] ^ pattern[6];

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) begin
      pattern <= 7'h7f;
      tx_bit  <= 1'b0;
    end else if (!test_en) begin
      pattern <= 7'h7f;
      tx_bit  <= 1'b0;
    end else begin
      pattern <= {pattern[5:0], next_bit};
      tx_bit  <= next_bit;
    end

  // -------------------------------------------------------------------------
  // Receive sampling
  // -------------------------------------------------------------------------
  // rx_data is asynchronous to tclk, so each stream gets a resolution stage
  // before its checker. The falling-edge sample resolves for half a cycle and
  // is then re-timed to the rising edge.
  logic rise_early, rise_sample;
  logic fall_early, fall_sample;

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) begin
      rise_early  <= 1'b0;
      rise_sample <= 1'b0;
      fall_sample <= 1'b0;
    end else begin
      rise_early  <= rx_data;
      rise_sample <= rise_early;
      fall_sample <= fall_early;
    end

  always_ff @(negedge tclk or negedge reset_n)
    if (!reset_n)
      fall_early <= 1'b0;
    else
      fall_early <= rx_data;

  // -------------------------------------------------------------------------
  // Checkers
  // -------------------------------------------------------------------------
  wire        measuring = (state == MEASURING);
  logic       rise_finished, fall_finished;
  logic [7:0] rise_errors, fall_errors;

  winlux_test_checker #(.LOCK_RUN(LOCK_RUN), .LOCK_LIMIT(LOCK_LIMIT)) rise_checker (
    .clk      (tclk),
    .rst_n    (reset_n),
    .run      (measuring),
    .data     (rise_sample),
    .finished (rise_finished),
    .errors   (rise_errors)
  );

  winlux_test_checker #(.LOCK_RUN(LOCK_RUN), .LOCK_LIMIT(LOCK_LIMIT)) fall_checker (
    .clk      (tclk),
    .rst_n    (reset_n),
    .run      (measuring),
    .data     (fall_sample),
    .finished (fall_finished),
    .errors   (fall_errors)
  );

  wire [7:0] fewer = (fall_errors < rise_errors) ? fall_errors : rise_errors;

  // -------------------------------------------------------------------------
  // Ranking and frame
  // -------------------------------------------------------------------------
  logic [63:0] count_table;
  logic        ranking;
  logic [2:0]  best;

  always_comb
    for (int i = 0; i < 8; i++)
      count_table[8*i +: 8] = counts[i];

  winlux_test_rank rank (
    .clk    (tclk),
    .rst_n  (reset_n),
    .launch (state == LAUNCHING),
    .counts (count_table),
    .busy   (ranking),
    .best   (best)
  );

  wire [FRAME-1:0] frame = {counts[0], counts[1], counts[2], counts[3],
                            counts[4], counts[5], counts[6], counts[7], best};

  // -------------------------------------------------------------------------
  // Run control
  // -------------------------------------------------------------------------
  // The sweep pin is sampled by nothing yet, so a sweep run measures the
  // code pins alone.
  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) begin
      state           <= IDLE;
      timer           <= '0;
      code_under_test <= 3'd0;
      for (int i = 0; i < 8; i++)
        counts[i] <= 8'd255;
      position        <= 7'd0;
      sdo             <= 1'b0;
      done            <= 1'b0;
    end else if (!test_en) begin
      state    <= IDLE;
      position <= 7'd0;
      sdo      <= 1'b0;
      done     <= 1'b0;
    end else if (start) begin
      state           <= SETTLING;
      timer           <= '0;
      code_under_test <= code;
      for (int i = 0; i < 8; i++)
        counts[i] <= 8'd255;
      position        <= 7'd0;
      sdo             <= 1'b0;
      done            <= 1'b0;
    end else begin
      case (state)
        SETTLING:
          if (timer == SETTLE_WIDTH'(SETTLE - 1))
            state <= MEASURING;
          else
            timer <= timer + 1'b1;

        MEASURING:
          if (rise_finished && fall_finished) begin
            counts[code_under_test] <= fewer;
            state                   <= LAUNCHING;
          end

        LAUNCHING:
          state <= RANKING;

        RANKING:
          if (!ranking) begin
            sdo      <= frame[FRAME-1];
            position <= 7'd1;
            done     <= 1'b1;
            state    <= SENDING;
          end

        SENDING:
          if (position == 7'(FRAME)) begin
            sdo   <= 1'b0;
            state <= FINISHED;
          end else begin
            sdo      <= frame[FRAME - 1 - position];
            position <= position + 1'b1;
          end

        default: ;
      endcase
    end

  // -------------------------------------------------------------------------
  // Code select
  // -------------------------------------------------------------------------
  // Normal mode passes the pins straight through because tclk may be stopped.
  assign code_sel = (test_en && state != IDLE) ? code_under_test : code;

endmodule
