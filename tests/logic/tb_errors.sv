// ---------------------------------------------------------------------------
// tb_errors.sv    Injected bit errors and the two sample streams
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_errors;

  logic       tclk = 1'b0;
  logic       rst_n, test_en, start, sweep, channel, enable, rx_data, rx_pair;
  logic [2:0] code;
  logic [1:0] rate;
  wire        tx_bit, enable_sel, sdo, done;
  wire  [1:0] source_en;
  wire  [2:0] code_sel;
  wire  [1:0] rate_sel;

  `include "bench.svh"

  winlux_test dut (.*);

  always #(PERIOD / 2) tclk = ~tclk;

  // ---------------------------------------------------------------------------
  // Loop-back with error injection
  // ---------------------------------------------------------------------------
  localparam realtime DELAY = 16.7;

  logic delayed = 1'b0;
  logic flip    = 1'b0;
  logic glitch  = 1'b0;

  // Errors reach the selected input alone, the other stays clean
  always @(tx_bit) delayed <= #(DELAY) tx_bit;
  assign rx_data = delayed ^ ((flip ^ glitch) & !channel);
  assign rx_pair = delayed ^ ((flip ^ glitch) & channel);

  // Inverts one whole received bit, seen by both streams
  event invert_request;

  always @(invert_request) begin
    #(DELAY) flip = 1'b1;
    #(PERIOD) flip = 1'b0;
  end

  task automatic invert_bit();
    @(posedge tclk);
    -> invert_request;
  endtask

  // A short pulse across one sampling edge, seen by one stream only
  task automatic glitch_edge(input bit rising);
    @(posedge tclk);
    #(rising ? PERIOD - 0.4 : PERIOD / 2 - 0.4);
    glitch = 1'b1;
    #0.8;
    glitch = 1'b0;
  endtask

  task automatic wait_locked(input int extra);
    wait (dut.rise_checker.locked === 1'b1 && dut.fall_checker.locked === 1'b1);
    repeat (extra) @(posedge tclk);
  endtask

  // ---------------------------------------------------------------------------
  // One run
  // ---------------------------------------------------------------------------
  // Kind 0 inverts bits in the window, kind 1 inverts bits before lock, and
  // kind 2 glitches rising_glitches rising and falling_glitches falling edges.
  task automatic error_run(input string label, input int kind, input int inverted,
                           input int rising_glitches, input int falling_glitches,
                           input logic [7:0] rise_expected, input logic [7:0] fall_expected,
                           input logic [2:0] tested, input logic channel_value);
    logic [7:0][7:0] counts;
    logic [2:0]      best;
    int              latency;
    logic [7:0]      rise_errors, fall_errors;
    logic [7:0]      reported;

    @(negedge tclk);
    channel = channel_value;
    pulse_start(tested, 1'b0);
    fork
      read_frame(counts, best, latency);

      begin
        case (kind)
          0: begin
            wait_locked(10);
            repeat (inverted) begin
              invert_bit();
              repeat (25) @(posedge tclk);
            end
          end
          1: begin
            wait (dut.state == dut.SEARCHING);
            repeat (5) @(posedge tclk);
            invert_bit();

            // A clean search locks after the 7 history bits and LOCK_RUN more
            wait_locked(0);
            expect_true(dut.timer > 7 + 16,
                        $sformatf("%s: lock not delayed (%0d bits)", label, dut.timer));
          end
          default: begin
            wait_locked(10);
            repeat (rising_glitches) begin
              glitch_edge(1'b1);
              repeat (9) @(posedge tclk);
            end
            repeat (falling_glitches) begin
              glitch_edge(1'b0);
              repeat (9) @(posedge tclk);
            end
          end
        endcase
      end

      begin
        wait (dut.state == dut.COUNTING && dut.timer == 127);
        #0.1;
        rise_errors = dut.rise_errors;
        fall_errors = dut.fall_errors;
      end
    join

    reported = (rise_expected < fall_expected) ? rise_expected : fall_expected;
    expect_true(rise_errors == rise_expected,
                $sformatf("%s: rising stream counted %0d, expected %0d",
                          label, rise_errors, rise_expected));
    expect_true(fall_errors == fall_expected,
                $sformatf("%s: falling stream counted %0d, expected %0d",
                          label, fall_errors, fall_expected));
    expect_single(counts, best, tested, reported, tested);
    $display("  channel %0b, %s: rising %0d, falling %0d, reported %0d, best %0d",
             channel_value, label, rise_errors, fall_errors, counts[tested], best);
    repeat (10) @(negedge tclk);
  endtask

  initial begin
    reset_dut();
    test_en = 1'b1;
    repeat (20) @(negedge tclk);

    error_run("one error in window",  0, 1, 0, 0, 8'd1, 8'd1, 3'd3, 1'b0);
    error_run("two errors in window", 0, 2, 0, 0, 8'd2, 8'd2, 3'd6, 1'b0);
    error_run("one error before lock", 1, 1, 0, 0, 8'd0, 8'd0, 3'd1, 1'b0);
    error_run("rising edge glitches",  2, 0, 3, 0, 8'd3, 8'd0, 3'd2, 1'b0);
    error_run("both edges, falling fewer", 2, 0, 3, 2, 8'd3, 8'd2, 3'd5, 1'b0);
    error_run("both edges, rising fewer",  2, 0, 1, 4, 8'd1, 8'd4, 3'd0, 1'b0);
    error_run("two errors in window", 0, 2, 0, 0, 8'd2, 8'd2, 3'd4, 1'b1);
    error_run("one error before lock", 1, 1, 0, 0, 8'd0, 8'd0, 3'd7, 1'b1);
    error_run("both edges, falling fewer", 2, 0, 2, 1, 8'd2, 8'd1, 3'd1, 1'b1);
    error_run("both edges, rising fewer",  2, 0, 1, 3, 8'd1, 8'd3, 3'd6, 1'b1);

    finish_bench("tb_errors");
  end

  initial begin
    #300us;
    $display("FAIL tb_errors (watchdog)");
    $finish;
  end

endmodule
