// ---------------------------------------------------------------------------
// tb_stuck.sv    Stuck receiver output never passes
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_stuck;

  logic       tclk = 1'b0;
  logic       rst_n, test_en, start, sweep, rx_data;
  logic [2:0] code;
  wire        tx_bit, sdo, done;
  wire  [2:0] code_sel;

  `include "bench.svh"

  localparam int SETTLE     = 512;
  localparam int LOCK_LIMIT = 381;

  winlux_test #(.SETTLE(SETTLE), .LOCK_LIMIT(LOCK_LIMIT)) dut (.*);

  always #(PERIOD / 2) tclk = ~tclk;

  // ---------------------------------------------------------------------------
  // One run with rx_data held at a level
  // ---------------------------------------------------------------------------
  task automatic stuck_run(input logic level, input logic [2:0] tested);
    logic [7:0][7:0] counts;
    logic [2:0]      best;
    int              latency;

    rx_data = level;
    pulse_start(tested, 1'b0);
    read_frame(counts, best, latency);

    // Every count reads 255, so the widest run is 0 to 7 and its centre 4
    expect_single(counts, best, tested, 8'd255, 3'd4);
    expect_true(dut.rise_checker.locked === 1'b0, "rising checker never locked");
    expect_true(dut.fall_checker.locked === 1'b0, "falling checker never locked");
    expect_true(latency >= SETTLE + LOCK_LIMIT,
                $sformatf("run took %0d cycles, less than the lock limit", latency));
    $display("  rx_data at %0b, code %0d: count %0d, best %0d, %0d cycles",
             level, tested, counts[tested], best, latency);
  endtask

  initial begin
    rx_data = 1'b0;
    reset_dut();
    test_en = 1'b1;

    stuck_run(1'b0, 3'd6);
    stuck_run(1'b1, 3'd1);
    stuck_run(1'b0, 3'd4);

    finish_bench("tb_stuck");
  end

  initial begin
    #100us;
    $display("FAIL tb_stuck (watchdog)");
    $finish;
  end

endmodule
