// ---------------------------------------------------------------------------
// winlux_test.sv    Production test logic for the receiver
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

// ---------------------------------------------------------------------------
// winlux_test_checker    PRBS7 lock and local reference
// ---------------------------------------------------------------------------
module winlux_test_checker #(
  parameter int LOCK_RUN = 16
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       run,
  input  logic       step,
  input  logic       data,
  output logic       locked,
  output logic [6:0] reference,
  output logic       miss
);

  localparam int RUN_WIDTH = $clog2(LOCK_RUN + 1);

  logic [6:0]           history;
  logic [2:0]           filled;
  logic [RUN_WIDTH-1:0] streak;

  wire predicted = history[5] ^ history[6];
  wire expected  = reference[5] ^ reference[6];

  // Only bits taken in this run are judged, and a zero history predicts
  // zero, so a stuck-low input would match forever.
  wire agrees    = (filled == 3'd7) && (history != 7'd0) && (data == predicted);
  wire lock_now  = agrees && (streak == RUN_WIDTH'(LOCK_RUN - 1));

  assign miss = (data != expected);

  // History and reference hold still between runs and between steps
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      history   <= 7'd0;
      filled    <= 3'd0;
      streak    <= '0;
      locked    <= 1'b0;
      reference <= 7'd0;
    end else if (!run) begin
      filled <= 3'd0;
      streak <= '0;
      locked <= 1'b0;
    end else if (step) begin
      history <= {history[5:0], data};
      if (filled != 3'd7)
        filled <= filled + 3'd1;

      if (!locked) begin
        streak <= agrees ? streak + 1'b1 : '0;
        if (lock_now) begin
          locked    <= 1'b1;
          reference <= {history[5:0], data};
        end
      end else begin
        reference <= {reference[5:0], expected};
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
  // The count is selected a cycle ahead of its compare, and the centre is
  // added a cycle after the last one, to keep each step short.
  logic [2:0] fetch;
  logic       fetching;
  logic [2:0] index;
  logic       scanning;
  logic       centring;
  logic [7:0] value;
  logic [7:0] lowest;
  logic [3:0] length;
  logic [2:0] first;
  logic [3:0] widest;
  logic [2:0] widest_first;

  logic [7:0] lowest_next;
  logic [3:0] length_next;
  logic [2:0] first_next;
  logic [3:0] widest_next;
  logic [2:0] widest_first_next;

  // Scan step
  wire [3:0] longer = length + 4'd1;
  wire       grows  = longer >= widest;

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
      length_next = longer;
      if (length == 4'd0)
        first_next = index;
      if (grows) begin
        widest_next       = longer;
        widest_first_next = (length == 4'd0) ? index : first;
      end
    end else begin
      length_next = 4'd0;
    end
  end

  // Fetch, scan and centre registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      fetch        <= 3'd0;
      fetching     <= 1'b0;
      index        <= 3'd0;
      scanning     <= 1'b0;
      centring     <= 1'b0;
      value        <= 8'd0;
      lowest       <= 8'd0;
      length       <= 4'd0;
      first        <= 3'd0;
      widest       <= 4'd0;
      widest_first <= 3'd0;
      best         <= 3'd0;
    end else if (launch) begin
      fetch    <= 3'd0;
      fetching <= 1'b1;
      scanning <= 1'b0;
      centring <= 1'b0;
    end else begin
      if (fetching) begin
        value    <= counts[8*fetch +: 8];
        index    <= fetch;
        fetch    <= fetch + 3'd1;
        fetching <= fetch != 3'd7;
      end
      scanning <= fetching;
      if (scanning) begin
        lowest       <= lowest_next;
        length       <= length_next;
        first        <= first_next;
        widest       <= widest_next;
        widest_first <= widest_first_next;
      end
      centring <= scanning && index == 3'd7;
      // Half-integer centre rounds up
      if (centring)
        best <= 3'(widest_first + (widest >> 1));
    end

  assign busy = launch || fetching || scanning || centring;

endmodule

// ---------------------------------------------------------------------------
// winlux_test    test-mode controller
// ---------------------------------------------------------------------------
// SETTLE (7.7 us) lets the chain recover from the test current's start,
// whose mean steps pd by 10 uA: at ss_hot, the corner of the slowest
// reference (2.77 us), the s2d eye's centre is then within 1 mV of its
// settled value. A code change moves no operating point.
// SLOW_WAIT counts the 25 Mb/s bits sent before the slow count's search.
module winlux_test #(
  parameter int SETTLE     = 1536,
  parameter int LOCK_RUN   = 16,
  parameter int LOCK_LIMIT = 381,
  parameter int SLOW_WAIT  = 2
) (
  input  logic       tclk,
  input  logic       rst_n,
  input  logic       test_en,
  input  logic       start,
  input  logic       sweep,
  input  logic [2:0] code,
  input  logic [1:0] rate,
  input  logic       enable,
  input  logic       channel,
  input  logic       rx_data,
  input  logic       rx_pair,
  output logic       tx_bit,
  output logic [1:0] source_en,
  output logic [2:0] code_sel,
  output logic [1:0] rate_sel,
  output logic       enable_sel,
  output logic       sdo,
  output logic       done
);

  localparam int FRAME       = 75;
  localparam int WINDOW      = 127;
  localparam int SLOW_BEATS  = 8;
  localparam int LONGEST     = (SETTLE > LOCK_LIMIT) ? SETTLE : LOCK_LIMIT;
  localparam int TIMER_WIDTH = $clog2(((LONGEST > WINDOW) ? LONGEST : WINDOW) + 1);

  typedef enum logic [3:0] {
    IDLE,
    SETTLING,
    SWITCHING,
    SEARCHING,
    COUNTING,
    LAUNCHING,
    RANKING,
    SENDING,
    FINISHED
  } state_t;

  state_t                 state;
  logic [TIMER_WIDTH-1:0] timer;
  logic [2:0]             code_under_test;
  logic                   pair_under_test;
  logic                   sweeping;
  logic                   slow_asked;
  logic                   slow_next;
  logic                   slow;
  logic [FRAME-1:0]       frame;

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
  // Pin synchronisers
  // -------------------------------------------------------------------------
  logic test_early, test_mode;
  logic start_early, start_seen, start_last;

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) begin
      test_early  <= 1'b0;
      test_mode   <= 1'b0;
      start_early <= 1'b0;
      start_seen  <= 1'b0;
      start_last  <= 1'b0;
    end else begin
      test_early  <= test_en;
      test_mode   <= test_early;
      start_early <= start;
      start_seen  <= start_early;
      start_last  <= start_seen;
    end

  // A run begins on a rising edge of start, so a long pulse gives one run
  wire begin_run = test_mode && start_seen && !start_last;

  // -------------------------------------------------------------------------
  // Bit steps
  // -------------------------------------------------------------------------
  // At 25 Mb/s every eighth edge is a step, starting with the edge on which
  // rate_sel rises. The transmitter, the checkers and the counts move only
  // on steps, so the slow count runs through the same logic. A slow bit
  // leaves on one step and is judged on the next, from samples taken 30 and
  // 32.5 ns into it, which leaves room for the chain's latency.
  logic [2:0] beat;

  wire step = !slow || beat == 3'(SLOW_BEATS - 1);

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n)
      beat <= 3'd0;
    else
      beat <= slow ? beat + 3'd1 : 3'd0;

  // -------------------------------------------------------------------------
  // PRBS7 transmitter
  // -------------------------------------------------------------------------
  logic [6:0] pattern;
  wire        next_bit = pattern[5] ^ pattern[6];

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) begin
      pattern <= 7'h7f;
      tx_bit  <= 1'b0;
    end else if (!test_mode) begin
      pattern <= 7'h7f;
      tx_bit  <= 1'b0;
    end else if (step) begin
      pattern <= {pattern[5:0], next_bit};
      tx_bit  <= next_bit;
    end

  // -------------------------------------------------------------------------
  // Source enables
  // -------------------------------------------------------------------------
  // Each enable is a flop of its own gated by the pin. The flop is still clear
  // when test_en rises and clears only two edges after it falls, so the two
  // never move in opposite directions together and an enable never glitches.
  // Leaving test mode turns the source off at once, even with tclk stopped,
  // to keep test current out of the photodiodes in normal mode.
  logic [1:0] source_on;

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n)
      source_on <= 2'b00;
    else if (!test_mode)
      source_on <= 2'b00;
    else
      source_on <= pair_under_test ? 2'b10 : 2'b01;

  assign source_en = test_en ? source_on : 2'b00;

  // -------------------------------------------------------------------------
  // Receive sampling
  // -------------------------------------------------------------------------
  // Both receiver outputs are asynchronous to tclk, so each stream gets a
  // resolution stage before its checker. The falling-edge sample resolves for
  // half a cycle and is then re-timed to the rising edge. Each input has its
  // own first flops, which sample while its source is on, and the channel
  // register picks between them behind those flops. The enables come
  // straight from flops, so that only a 2:1 mux lies between a pin and its
  // flop inside the 1 ns bound.
  logic rise_early_data, rise_early_pair, rise_sample;
  logic fall_early_data, fall_early_pair, fall_sample;

  wire sample_data = source_on[0];
  wire sample_pair = source_on[1];

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) begin
      rise_early_data <= 1'b0;
      rise_early_pair <= 1'b0;
      rise_sample     <= 1'b0;
      fall_sample     <= 1'b0;
    end else begin
      if (sample_data)
        rise_early_data <= rx_data;
      if (sample_pair)
        rise_early_pair <= rx_pair;
      if (test_mode) begin
        rise_sample <= pair_under_test ? rise_early_pair : rise_early_data;
        fall_sample <= pair_under_test ? fall_early_pair : fall_early_data;
      end
    end

  always_ff @(negedge tclk or negedge reset_n)
    if (!reset_n) begin
      fall_early_data <= 1'b0;
      fall_early_pair <= 1'b0;
    end else begin
      if (sample_data)
        fall_early_data <= rx_data;
      if (sample_pair)
        fall_early_pair <= rx_pair;
    end

  // -------------------------------------------------------------------------
  // Checkers
  // -------------------------------------------------------------------------
  wire        checking = (state == SEARCHING) || (state == COUNTING);
  logic       rise_locked, fall_locked;
  logic [6:0] rise_reference, fall_reference;
  logic       rise_miss, fall_miss;

  winlux_test_checker #(.LOCK_RUN(LOCK_RUN)) rise_checker (
    .clk       (tclk),
    .rst_n     (reset_n),
    .run       (checking),
    .step      (step),
    .data      (rise_sample),
    .locked    (rise_locked),
    .reference (rise_reference),
    .miss      (rise_miss)
  );

  winlux_test_checker #(.LOCK_RUN(LOCK_RUN)) fall_checker (
    .clk       (tclk),
    .rst_n     (reset_n),
    .run       (checking),
    .step      (step),
    .data      (fall_sample),
    .locked    (fall_locked),
    .reference (fall_reference),
    .miss      (fall_miss)
  );

  // -------------------------------------------------------------------------
  // Error counts
  // -------------------------------------------------------------------------
  // The falling-edge sample is taken half a cycle after the rising one, so
  // it holds the same transmitted bit or the next. In the second case its
  // reference is one step ahead, and its misses are delayed by one cycle so
  // that both counts cover the same 127 transmitted bits.
  logic       rise_used, fall_used, fall_ahead;
  logic       fall_miss_late;
  logic [6:0] rise_errors, fall_errors;

  wire fall_counted = fall_ahead ? fall_miss_late : fall_miss;

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n)
      fall_miss_late <= 1'b0;
    else if (checking && step)
      fall_miss_late <= fall_miss;

  logic [7:0] result;
  logic [7:0] result_held;
  logic       window_full;
  logic       window_done;

  always_comb
    if (rise_used && fall_used)
      result = {1'b0, (fall_errors < rise_errors) ? fall_errors : rise_errors};
    else if (rise_used)
      result = {1'b0, rise_errors};
    else
      result = {1'b0, fall_errors};

  // The counts stop on the cycle the window fills, and the smaller one is
  // registered there and written into the frame on the next cycle, so that
  // neither the compare nor the slot decode sits behind the timer's compare.
  // window_full is a flop set on the step that counts the last bit, so the
  // counters' enable does not wait for the timer's compare either.
  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) begin
      result_held <= 8'd0;
      window_full <= 1'b0;
      window_done <= 1'b0;
    end else begin
      result_held <= result;
      if (!test_mode || begin_run || state != COUNTING || window_done)
        window_full <= 1'b0;
      else if (step && timer == TIMER_WIDTH'(WINDOW - 1))
        window_full <= 1'b1;
      window_done <= window_full && test_mode && !begin_run;
    end

  // -------------------------------------------------------------------------
  // Ranking
  // -------------------------------------------------------------------------
  // The frame register holds the eight counts, code 0 first, above the slow
  // count. The best code is put between them as the frame starts to shift
  // out through sdo.
  logic [63:0] count_table;
  logic        ranking;
  logic [2:0]  best;

  always_comb
    for (int i = 0; i < 8; i++)
      count_table[8*i +: 8] = frame[FRAME-1-8*i -: 8];

  winlux_test_rank rank (
    .clk    (tclk),
    .rst_n  (reset_n),
    .launch (state == LAUNCHING),
    .counts (count_table),
    .busy   (ranking),
    .best   (best)
  );

  // -------------------------------------------------------------------------
  // Run control
  // -------------------------------------------------------------------------
  // A code that never locks keeps the 255 preset in its slot
  wire last_code = !sweeping || code_under_test == 3'd7;

  always_ff @(posedge tclk or negedge reset_n)
    if (!reset_n) begin
      state           <= IDLE;
      timer           <= '0;
      code_under_test <= 3'd0;
      pair_under_test <= 1'b0;
      sweeping        <= 1'b0;
      slow_asked      <= 1'b0;
      slow_next       <= 1'b0;
      slow            <= 1'b0;
      rise_used       <= 1'b0;
      fall_used       <= 1'b0;
      fall_ahead      <= 1'b0;
      rise_errors     <= 7'd0;
      fall_errors     <= 7'd0;
      frame           <= '1;
      sdo             <= 1'b0;
      done            <= 1'b0;
    end else if (!test_mode) begin
      state           <= IDLE;
      timer           <= '0;
      code_under_test <= code;
      pair_under_test <= channel;
      slow_asked      <= 1'b0;
      slow_next       <= 1'b0;
      slow            <= 1'b0;
      sdo             <= 1'b0;
      done            <= 1'b0;
    end else if (begin_run) begin
      state           <= SETTLING;
      timer           <= '0;
      code_under_test <= sweep ? 3'd0 : code;
      pair_under_test <= channel;
      sweeping        <= sweep;
      slow_asked      <= rate == 2'b11;
      slow_next       <= 1'b0;
      slow            <= 1'b0;
      frame           <= '1;
      sdo             <= 1'b0;
      done            <= 1'b0;
    end else begin
      case (state)
        // Idle code and channel follow the pins, one cycle late
        IDLE: begin
          code_under_test <= code;
          pair_under_test <= channel;
        end

        // The first sample a checker takes is SETTLE cycles after the code
        // change, two edges before the first search step. After a sweep the
        // best code settles here at 200 Mb/s before the slow count.
        SETTLING:
          if (timer == TIMER_WIDTH'(SETTLE)) begin
            timer <= '0;
            if (slow_next) begin
              state     <= SWITCHING;
              slow_next <= 1'b0;
              slow      <= 1'b1;
            end else begin
              state <= SEARCHING;
            end
          end else begin
            timer <= timer + 1'b1;
          end

        // The chain takes the 25 Mb/s constants with the first slow bit, and
        // the search begins SLOW_WAIT bits later.
        SWITCHING:
          if (step) begin
            if (timer == TIMER_WIDTH'(SLOW_WAIT - 1)) begin
              state <= SEARCHING;
              timer <= '0;
            end else begin
              timer <= timer + 1'b1;
            end
          end

        // Lock search over LOCK_LIMIT bits, the seven that fill each history
        // included. A lock on the bit after them comes too late to be used.
        // The counts are held clear here, away from the search's compares.
        SEARCHING: begin
          rise_errors <= 7'd0;
          fall_errors <= 7'd0;
          if (step) begin
            if ((rise_locked && fall_locked) || timer == TIMER_WIDTH'(LOCK_LIMIT)) begin
              if (rise_locked || fall_locked) begin
                state      <= COUNTING;
                rise_used  <= rise_locked;
                fall_used  <= fall_locked;
                fall_ahead <= (fall_reference != rise_reference);
              end else if (slow) begin
                state <= RANKING;
                slow  <= 1'b0;
              end else if (last_code) begin
                state <= LAUNCHING;
              end else begin
                state           <= SETTLING;
                code_under_test <= code_under_test + 3'd1;
              end
              timer <= '0;
            end else begin
              timer <= timer + 1'b1;
            end
          end
        end

        // One PRBS7 period, then the count is stored and the next code set
        COUNTING:
          if (window_done) begin
            timer <= '0;
            if (slow) begin
              frame[7:0] <= result_held;
              state      <= RANKING;
              slow       <= 1'b0;
            end else begin
              frame[FRAME-1-8*code_under_test -: 8] <= result_held;
              if (last_code) begin
                state <= LAUNCHING;
              end else begin
                state           <= SETTLING;
                code_under_test <= code_under_test + 3'd1;
              end
            end
          end else if (!window_full && step) begin
            timer       <= timer + 1'b1;
            rise_errors <= rise_errors + 7'(rise_miss);
            fall_errors <= fall_errors + 7'(fall_counted);
          end

        LAUNCHING:
          state <= RANKING;

        // A slow count that was asked for runs once the best code is known,
        // and comes back here. The frame's first bit then leaves with done.
        RANKING:
          if (!ranking) begin
            if (slow_asked) begin
              slow_asked <= 1'b0;
              timer      <= '0;
              if (sweeping) begin
                state           <= SETTLING;
                code_under_test <= best;
                slow_next       <= 1'b1;
              end else begin
                state <= SWITCHING;
                slow  <= 1'b1;
              end
            end else begin
              sdo   <= frame[FRAME-1];
              frame <= {frame[FRAME-2:11], best, frame[7:0], 1'b0};
              timer <= TIMER_WIDTH'(1);
              done  <= 1'b1;
              state <= SENDING;
            end
          end

        SENDING:
          if (timer == TIMER_WIDTH'(FRAME)) begin
            sdo   <= 1'b0;
            state <= FINISHED;
          end else begin
            sdo   <= frame[FRAME-1];
            frame <= {frame[FRAME-2:0], 1'b0};
            timer <= timer + 1'b1;
          end

        default: ;
      endcase
    end

  // -------------------------------------------------------------------------
  // Receiver selects
  // -------------------------------------------------------------------------
  // Each select is the synchronised mode gated by the pin itself. Leaving test
  // mode reaches the selects at once, so normal mode follows the pins with
  // tclk stopped, and entering it waits for the synchroniser, by which time
  // code_under_test already holds the pins. In test mode each select changes
  // only with its own register, and the receiver is held on.
  wire selecting = test_en && test_mode;

  assign code_sel   = selecting ? code_under_test : code;
  assign rate_sel   = selecting ? {slow, slow} : rate;
  assign enable_sel = selecting || enable;

endmodule
