// ---------------------------------------------------------------------------
// tb_settle.sv    No sample taken before the settling wait ends
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_settle;

  logic       tclk = 1'b0;
  logic       rst_n, test_en, start, sweep, channel, enable, rx_data, rx_pair;
  logic [2:0] code;
  logic [1:0] rate;
  wire        tx_bit, enable_sel, sdo, done;
  wire  [1:0] source_en;
  wire  [2:0] code_sel;
  wire  [1:0] rate_sel;

  `include "bench.svh"

  localparam int SETTLE = 40;

  winlux_test #(.SETTLE(SETTLE)) dut (.*);

  always #(PERIOD / 2) tclk = ~tclk;

  // ---------------------------------------------------------------------------
  // Loop-back that reads unknown until the chain has settled
  // ---------------------------------------------------------------------------
  // rx_data is x from each change of code_sel until 1 ns before the rising
  // edge SETTLE cycles later, so the sample on that edge is the first one
  // that is known. One sample taken a cycle earlier carries x into the lock
  // search, which then never locks. The unselected input is x throughout.
  logic    delayed  = 1'b0;
  logic    unsettled = 1'b0;
  logic    watching = 1'b0;
  int      changes  = 0;
  realtime changed_at;

  always @(tx_bit) delayed <= #(13.6) tx_bit;
  wire     settled  = unsettled ? 1'bx : delayed;
  assign rx_data = channel ? 1'bx : settled;
  assign rx_pair = channel ? settled : 1'bx;

  always @(code_sel)
    if (watching) begin
      changes++;
      changed_at = $realtime;
      unsettled  = 1'b1;
      #(SETTLE * PERIOD - 1.0);
      unsettled = 1'b0;
    end

  // ---------------------------------------------------------------------------
  // Sweep
  // ---------------------------------------------------------------------------
  task automatic settle_sweep(input logic channel_value);
    logic [7:0][7:0] counts;
    logic [2:0]      best;
    int              latency;
    bit              known;

    @(negedge tclk);
    channel  = channel_value;
    changes  = 0;
    watching = 1'b1;
    pulse_start(3'd5, 1'b1);
    expect_true(code_sel == 3'd0 && changes == 1, "sweep starts at code 0");

    known = 1'b1;
    fork
      read_frame(counts, best, latency);
      while (done !== 1'b1 || dut.state != dut.FINISHED) begin
        @(negedge tclk);
        known &= (^{sdo, done, tx_bit, source_en, code_sel}) !== 1'bx;
      end
    join
    watching = 1'b0;

    for (int i = 0; i < 8; i++)
      expect_true(counts[i] == 8'd0, $sformatf("count[%0d] is %0d, expected 0", i, counts[i]));
    expect_true(best == 3'd4, $sformatf("best code is %0d, expected 4", best));
    expect_true(changes == 8, $sformatf("%0d code changes, expected 8", changes));
    expect_true(known, "an unknown sample reached an output");
    $display("  channel %0b, sweep with its input unknown for %0d cycles after each code change: counts %0d %0d %0d %0d %0d %0d %0d %0d, best %0d",
             channel_value, SETTLE, counts[0], counts[1], counts[2], counts[3], counts[4],
             counts[5], counts[6], counts[7], best);
  endtask

  initial begin
    reset_dut();
    code    = 3'd5;
    test_en = 1'b1;
    repeat (20) @(negedge tclk);

    settle_sweep(1'b0);
    settle_sweep(1'b1);

    finish_bench("tb_settle");
  end

  initial begin
    #200us;
    $display("FAIL tb_settle (watchdog)");
    $finish;
  end

endmodule
