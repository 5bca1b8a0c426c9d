// ---------------------------------------------------------------------------
// tb_settle.sv    No sample taken before the settling wait ends
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_settle;

  logic       tclk = 1'b0;
  logic       rst_n, test_en, start, sweep, rx_data;
  logic [2:0] code;
  wire        tx_bit, sdo, done;
  wire  [2:0] code_sel;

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
  // search, which then never locks.
  logic    delayed  = 1'b0;
  logic    unsettled = 1'b0;
  logic    watching = 1'b0;
  int      changes  = 0;
  realtime changed_at;

  always @(tx_bit) delayed <= #(13.6) tx_bit;
  assign rx_data = unsettled ? 1'bx : delayed;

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
  initial begin
    logic [7:0][7:0] counts;
    logic [2:0]      best;
    int              latency;
    bit              known;

    reset_dut();
    code    = 3'd5;
    test_en = 1'b1;
    repeat (20) @(negedge tclk);

    watching = 1'b1;
    pulse_start(3'd5, 1'b1);
    expect_true(code_sel == 3'd0 && changes == 1, "sweep starts at code 0");

    known = 1'b1;
    fork
      read_frame(counts, best, latency);
      while (done !== 1'b1 || dut.state != dut.FINISHED) begin
        @(negedge tclk);
        known &= (^{sdo, done, tx_bit, code_sel}) !== 1'bx;
      end
    join
    watching = 1'b0;

    for (int i = 0; i < 8; i++)
      expect_true(counts[i] == 8'd0, $sformatf("count[%0d] is %0d, expected 0", i, counts[i]));
    expect_true(best == 3'd4, $sformatf("best code is %0d, expected 4", best));
    expect_true(changes == 8, $sformatf("%0d code changes, expected 8", changes));
    expect_true(known, "an unknown sample reached an output");
    $display("  sweep with rx_data unknown for %0d cycles after each code change: counts %0d %0d %0d %0d %0d %0d %0d %0d, best %0d",
             SETTLE, counts[0], counts[1], counts[2], counts[3], counts[4], counts[5],
             counts[6], counts[7], best);

    finish_bench("tb_settle");
  end

  initial begin
    #200us;
    $display("FAIL tb_settle (watchdog)");
    $finish;
  end

endmodule
