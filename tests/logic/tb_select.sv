// ---------------------------------------------------------------------------
// tb_select.sv    code_sel steps only with its register during runs
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_select;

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

  winlux_test #(.SETTLE(SETTLE)) dut (.*);

  always #(PERIOD / 2) tclk = ~tclk;

  // The unselected input carries the loop-back inverted
  logic delayed  = 1'b0;
  logic pair_fed = 1'b0;
  always @(tx_bit) delayed <= #(13.6) tx_bit;
  assign rx_data = pair_fed ? ~delayed : delayed;
  assign rx_pair = pair_fed ? delayed : ~delayed;

  // ---------------------------------------------------------------------------
  // Code and channel pins that move every 1.3 ns while scrambling
  // ---------------------------------------------------------------------------
  logic scrambling = 1'b0;
  int   seed       = 7;

  always #1.3
    if (scrambling)
      {channel, code} = 4'($urandom(seed));

  // ---------------------------------------------------------------------------
  // code_sel monitor
  // ---------------------------------------------------------------------------
  // Every change is logged with its time after the last rising tclk edge.
  realtime    last_rise = 0;
  logic       watching  = 1'b0;
  int         moves     = 0;
  logic [2:0] moved_to [64];
  realtime    moved_at [64];

  always @(posedge tclk) last_rise = $realtime;

  always @(code_sel)
    if (watching && moves < 64) begin
      moved_to[moves] = code_sel;
      moved_at[moves] = $realtime - last_rise;
      moves++;
    end

  task automatic expect_moves(input string label, input int count, input int first_code);
    expect_true(moves == count, $sformatf("%s: code_sel moved %0d times, expected %0d",
                                          label, moves, count));
    for (int k = 0; k < moves && k < 64; k++) begin
      expect_true(moved_to[k] === 3'(first_code + k),
                  $sformatf("%s: move %0d to %b, expected %0d", label, k, moved_to[k],
                            first_code + k));
      expect_true(moved_at[k] < 0.05,
                  $sformatf("%s: move %0d at %.2f ns after the rising edge", label, k,
                            moved_at[k]));
    end
  endtask

  // source_en must hold from the cycle after the run begins
  logic source_watching = 1'b0;
  int   source_moves    = 0;

  always @(source_en)
    if (source_watching)
      source_moves++;

  // One run with code_sel watched and the pins scrambled from the start
  // until 200 cycles after done
  task automatic scrambled_run(input logic [2:0] value, input logic sweep_value,
                               input logic channel_value,
                               output logic [7:0][7:0] counts, output logic [2:0] best,
                               output int latency);
    @(negedge tclk);
    channel      = channel_value;
    pair_fed     = channel_value;
    moves        = 0;
    source_moves = 0;
    watching     = 1'b1;
    pulse_start(value, sweep_value);
    scrambling = 1'b1;
    @(negedge tclk);
    expect_true(source_en === (channel_value ? 2'b10 : 2'b01),
                $sformatf("source_en %b on channel %0b", source_en, channel_value));
    source_watching = 1'b1;
    fork
      read_frame(counts, best, latency);
      begin
        wait (done === 1'b1);
        repeat (200) @(negedge tclk);
      end
    join
    scrambling      = 1'b0;
    watching        = 1'b0;
    source_watching = 1'b0;
    expect_true(source_moves == 0, $sformatf("source_en moved %0d times in a run", source_moves));
  endtask

  initial begin
    logic [7:0][7:0] counts;
    logic [2:0]      best;
    int              latency;

    reset_dut();
    test_en = 1'b1;
    repeat (20) @(negedge tclk);

    // Test mode, no run: the pins reach code_sel on the next rising edge
    code = 3'd1;
    @(posedge tclk);
    #0.1;
    moves    = 0;
    watching = 1'b1;
    for (int value = 2; value < 8; value++) begin
      #1.1 code = 3'(value);
      @(posedge tclk);
      #0.1;
    end
    watching = 1'b0;
    expect_moves("idle", 6, 2);

    // Single-code run with the pins scrambled after the start
    scrambled_run(3'd5, 1'b0, 1'b0, counts, best, latency);
    expect_single(counts, best, 3'd5, 8'd0, 3'd5);
    expect_moves("single code", 1, 5);
    expect_true(code_sel === 3'd5, "code_sel holds the code under test after the run");

    // The same on the pair
    code = 3'd5;
    repeat (3) @(negedge tclk);
    scrambled_run(3'd2, 1'b0, 1'b1, counts, best, latency);
    expect_single(counts, best, 3'd2, 8'd0, 3'd2);
    expect_moves("single code on the pair", 1, 2);

    // Sweep with the pins scrambled throughout
    code = 3'd6;
    repeat (3) @(negedge tclk);
    scrambled_run(3'd6, 1'b1, 1'b0, counts, best, latency);
    expect_moves("sweep", 8, 0);
    expect_true(best == 3'd4, $sformatf("best code %0d after a clean sweep", best));

    // Leaving test mode hands code_sel back to the pins at once
    @(negedge tclk);
    code    = 3'd2;
    test_en = 1'b0;
    #0.1;
    expect_true(code_sel === 3'd2, "code_sel follows the pins when test_en falls");

    finish_bench("tb_select");
  end

  initial begin
    #200us;
    $display("FAIL tb_select (watchdog)");
    $finish;
  end

endmodule
