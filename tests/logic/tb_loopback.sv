// ---------------------------------------------------------------------------
// tb_loopback.sv    Ideal loop-back runs at several delays
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_loopback;

  logic       tclk = 1'b0;
  logic       rst_n, test_en, start, sweep, channel, enable, rx_data, rx_pair;
  logic [2:0] code;
  logic [1:0] rate;
  wire        tx_bit, enable_sel, sdo, done;
  wire  [1:0] source_en;
  wire  [2:0] code_sel;
  wire  [1:0] rate_sel;

  `include "bench.svh"

  localparam int SETTLE = 512;

  winlux_test #(.SETTLE(SETTLE)) dut (.*);

  always #(PERIOD / 2) tclk = ~tclk;

  // Transport delay, so no bit is swallowed by an inertial delay. The
  // unselected input carries the loop-back inverted, which never locks.
  realtime delay     = 16.7;
  logic    looped    = 1'b0;
  logic    pair_fed  = 1'b0;
  always @(tx_bit) looped <= #(delay) tx_bit;
  assign rx_data = pair_fed ? ~looped : looped;
  assign rx_pair = pair_fed ? looped : ~looped;

  // ---------------------------------------------------------------------------
  // Window length, counted from inside the checkers
  // ---------------------------------------------------------------------------
  localparam int FILL = 7;

  int compared = 0;

  always @(posedge tclk)
    if (dut.state == dut.COUNTING && dut.timer != 127)
      compared++;

  // ---------------------------------------------------------------------------
  // One single-code run
  // ---------------------------------------------------------------------------
  task automatic loop_run(input logic [2:0] tested, input logic sweep_value,
                          input realtime loop_delay, input logic channel_value);
    logic [7:0][7:0] counts;
    logic [2:0] best;
    int         latency;

    delay    = loop_delay;
    channel  = channel_value;
    pair_fed = channel_value;
    repeat (20) @(negedge tclk);
    compared = 0;
    pulse_start(tested, sweep_value);

    // code_sel and the channel hold what was sampled while the pins move
    code    = ~tested;
    channel = ~channel_value;
    @(negedge tclk);
    expect_true(code_sel == (sweep_value ? 3'd0 : tested), "code_sel holds the code under test");
    expect_true(source_en === (channel_value ? 2'b10 : 2'b01),
                $sformatf("source_en %b on channel %0b", source_en, channel_value));
    expect_true(done === 1'b0, "done cleared by start");

    fork
      read_frame(counts, best, latency);

      // A clean stream locks on exactly LOCK_RUN bits after the history fills
      begin
        wait (dut.rise_checker.locked === 1'b1 && dut.fall_checker.locked === 1'b1);
        expect_true(dut.state == dut.SEARCHING && dut.timer == FILL + 16,
                    $sformatf("lock after %0d bits, expected %0d", dut.timer, FILL + 16));
      end
    join
    expect_true(source_en === (channel_value ? 2'b10 : 2'b01),
                $sformatf("source_en %b after a run on channel %0b", source_en, channel_value));
    if (sweep_value) begin
      // Eight clean codes tie, so the centre of 0 to 7 rounds up to 4
      for (int i = 0; i < 8; i++)
        expect_true(counts[i] == 8'd0, $sformatf("count[%0d] is %0d", i, counts[i]));
      expect_true(best == 3'd4, $sformatf("best code is %0d, expected 4", best));
      expect_true(compared == 8 * 127,
                  $sformatf("windows of %0d bits, expected %0d", compared, 8 * 127));
      expect_true(code_sel == 3'd7, "code_sel holds the last code after a sweep");
      expect_true(latency > 8 * (SETTLE + 16 + 127) && latency < 8 * (SETTLE + 381 + 127 + 30),
                  $sformatf("sweep took %0d cycles", latency));
    end else begin
      expect_single(counts, best, tested, 8'd0, tested);
      expect_true(compared == 127, $sformatf("window of %0d bits, expected 127", compared));
      expect_true(code_sel == tested, "code_sel after the run");
      expect_true(latency > SETTLE + 16 + 127 && latency < SETTLE + 381 + 127 + 30,
                  $sformatf("run took %0d cycles", latency));
    end
    $display("  channel %0b code %0d sweep %0b delay %.1f ns: count %0d, best %0d, %0d cycles",
             channel_value, tested, sweep_value, loop_delay, counts[tested], best, latency);
  endtask

  // Each channel follows the other, so a run after a change of channel
  // finds the newly selected input
  initial begin
    reset_dut();
    test_en = 1'b1;

    loop_run(3'd5, 1'b0, 16.7, 1'b0);
    loop_run(3'd0, 1'b0, 1.2,  1'b1);
    loop_run(3'd2, 1'b0, 13.6, 1'b0);
    loop_run(3'd7, 1'b1, 23.9, 1'b0);
    loop_run(3'd3, 1'b0, 41.3, 1'b1);
    loop_run(3'd6, 1'b1, 8.8,  1'b1);
    loop_run(3'd1, 1'b0, 16.7, 1'b0);

    finish_bench("tb_loopback");
  end

  initial begin
    #100us;
    $display("FAIL tb_loopback (watchdog)");
    $finish;
  end

endmodule
