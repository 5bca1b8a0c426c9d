// ---------------------------------------------------------------------------
// tb_window.sv    Counted window, one bit error at every position
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_window;

  logic       tclk = 1'b0;
  logic       rst_n, test_en, start, sweep, channel, enable, rx_data, rx_pair;
  logic [2:0] code;
  logic [1:0] rate;
  wire        tx_bit, enable_sel, sdo, done;
  wire  [1:0] source_en;
  wire  [2:0] code_sel;
  wire  [1:0] rate_sel;

  `include "bench.svh"

  localparam int SETTLE = 32;
  localparam int WINDOW = 127;
  localparam int NONE   = -1000;

  winlux_test #(.SETTLE(SETTLE)) dut (.*);

  always #(PERIOD / 2) tclk = ~tclk;

  // ---------------------------------------------------------------------------
  // Loop-back with one inverted transmitted bit
  // ---------------------------------------------------------------------------
  // tx_index numbers the bits of tx_bit from 0, the first bit after test_en,
  // which leaves on the third rising edge after test_en rises. rx_index
  // carries each bit's number through the same delay as the bit itself. The
  // unselected input carries the loop-back inverted.
  realtime delay    = 16.7;
  int      tx_index = -1;
  int      rx_index = -1;
  int      flipped  = NONE;
  logic    sending  = 1'b0;
  logic    looped   = 1'b0;

  wire source = tx_bit ^ (tx_index == flipped);

  always @(source) looped <= #(delay) source;
  assign rx_data = channel ? ~looped : looped;
  assign rx_pair = channel ? looped : ~looped;
  always @(tx_index) rx_index <= #(delay) tx_index;

  always @(posedge tclk)
    tx_index <= sending ? tx_index + 1 : -1;

  // The rising-edge stream reaches its checker two edges after sampling
  int rise_early_index, rise_index;

  always @(posedge tclk) begin
    rise_early_index <= rx_index;
    rise_index       <= rise_early_index;
  end

  // The first counted edge names the first bit of the window
  int first_counted = NONE;

  always @(posedge tclk)
    if (dut.state == dut.COUNTING && dut.timer == 0)
      first_counted = rise_index;

  // ---------------------------------------------------------------------------
  // One run from a restarted transmitter
  // ---------------------------------------------------------------------------
  // Every run restarts the transmitter and starts at the same cycle, so the
  // window covers the same transmitted bits each time.
  task automatic error_run(input int position, input logic [2:0] tested,
                           output logic [7:0] count, output int window_first);
    logic [7:0][7:0] counts;
    logic [2:0]      best;
    int              latency;

    flipped       = position;
    first_counted = NONE;
    @(negedge tclk);
    test_en = 1'b0;
    sending = 1'b0;
    repeat (6) @(negedge tclk);
    test_en = 1'b1;
    repeat (SYNC_EDGES) @(negedge tclk);
    sending = 1'b1;
    repeat (20) @(negedge tclk);
    pulse_start(tested, 1'b0);
    read_frame(counts, best, latency);
    count        = counts[tested];
    window_first = first_counted;
  endtask

  // ---------------------------------------------------------------------------
  // Sweep of the error over the window and a few bits either side
  // ---------------------------------------------------------------------------
  task automatic window_sweep(input realtime loop_delay, input logic [2:0] tested,
                              input logic channel_value);
    logic [7:0] count;
    int         first, last, seen_first;
    int         counted;

    delay   = loop_delay;
    channel = channel_value;
    error_run(NONE, tested, count, first);
    expect_true(count == 8'd0, $sformatf("clean run counted %0d", count));
    expect_true(first != NONE, "no window seen");
    last = first + WINDOW - 1;

    // First and last bit of the window, and their neighbours outside it
    error_run(first, tested, count, seen_first);
    expect_true(count == 8'd1, $sformatf("delay %.1f: error on the first bit %0d counted %0d",
                                         loop_delay, first, count));
    error_run(last, tested, count, seen_first);
    expect_true(count == 8'd1, $sformatf("delay %.1f: error on the last bit %0d counted %0d",
                                         loop_delay, last, count));
    error_run(last + 1, tested, count, seen_first);
    expect_true(count == 8'd0, $sformatf("delay %.1f: error after the window counted %0d",
                                         loop_delay, count));
    expect_true(seen_first == first, "window moved by an error after it");

    // Every position of the PRBS7 period counts exactly once
    counted = 0;
    for (int position = first; position <= last; position++) begin
      error_run(position, tested, count, seen_first);
      expect_true(count == 8'd1 && seen_first == first,
                  $sformatf("delay %.1f: error on bit %0d (window bit %0d) counted %0d",
                            loop_delay, position, position - first, count));
      counted += (count == 8'd1);
    end
    $display("  channel %0b, delay %.1f ns: window on bits %0d to %0d, %0d of %0d single errors counted once",
             channel_value, loop_delay, first, last, counted, WINDOW);
  endtask

  initial begin
    reset_dut();

    // The falling-edge sample holds the next bit at 16.7 ns and the same bit
    // at 13.6 ns.
    window_sweep(16.7, 3'd2, 1'b0);
    window_sweep(13.6, 3'd5, 1'b1);

    finish_bench("tb_window");
  end

  initial begin
    #2000us;
    $display("FAIL tb_window (watchdog)");
    $finish;
  end

endmodule
