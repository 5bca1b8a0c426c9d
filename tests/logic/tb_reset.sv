// ---------------------------------------------------------------------------
// tb_reset.sv    Known outputs after reset, in every phase
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_reset;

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

  // ---------------------------------------------------------------------------
  // Clock that can be held
  // ---------------------------------------------------------------------------
  logic running = 1'b0;

  always begin
    #(PERIOD / 2);
    if (running)
      tclk = ~tclk;
  end

  // ---------------------------------------------------------------------------
  // Loop-back
  // ---------------------------------------------------------------------------
  logic delayed = 1'b0;
  logic floating = 1'b0;
  always @(tx_bit) delayed <= #(13.3) tx_bit;
  assign rx_data = floating ? 1'bx : delayed;
  assign rx_pair = floating ? 1'bx : delayed;

  // ---------------------------------------------------------------------------
  // Unknown-output monitor
  // ---------------------------------------------------------------------------
  // Each of the eleven output bits that is ever seen x or z is counted once.
  // The outputs are also sampled when watching begins, to catch one that is
  // unknown from the start and never moves while the clock is held.
  localparam int OUTPUTS = 11;

  logic               watching = 1'b0;
  int                 samples  = 0;
  logic [OUTPUTS-1:0] unknown  = '0;
  wire  [OUTPUTS-1:0] outputs  = {tx_bit, source_en, code_sel, rate_sel, enable_sel, sdo, done};

  always @(tx_bit, source_en, code_sel, rate_sel, enable_sel, sdo, done, tclk, watching)
    if (watching) begin
      #0.01;
      samples++;
      for (int i = 0; i < OUTPUTS; i++)
        if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
          unknown[i] = 1'b1;
      expect_true((^outputs) !== 1'bx,
                  $sformatf({"output unknown: tx_bit %b source_en %b code_sel %b rate_sel %b ",
                             "enable_sel %b sdo %b done %b"}, tx_bit, source_en, code_sel,
                            rate_sel, enable_sel, sdo, done));
    end

  task automatic expect_reset_values(input string phase);
    expect_true({tx_bit, source_en, sdo, done} === 5'b00000,
                $sformatf("%s: tx_bit %b source_en %b sdo %b done %b", phase, tx_bit, source_en,
                          sdo, done));
    expect_true(code_sel === code, $sformatf("%s: code_sel %b, code %b", phase, code_sel, code));
    expect_true(rate_sel === rate && enable_sel === enable,
                $sformatf("%s: rate_sel %b enable_sel %b, pins %b %b", phase, rate_sel, enable_sel,
                          rate, enable));
  endtask

  initial begin
    logic [7:0][7:0] counts;
    logic [2:0]      best;
    int              latency;

    // Unknown inputs, clock held low. The selects follow their pins outside
    // test mode, so only those pins are known.
    rst_n    = 1'b1;
    test_en  = 1'bx;
    start    = 1'bz;
    sweep    = 1'bx;
    channel  = 1'bx;
    floating = 1'b1;
    code     = 3'd5;
    rate     = 2'b10;
    enable   = 1'b0;
    #1;
    rst_n = 1'b0;
    #1;
    watching = 1'b1;
    expect_reset_values("reset without clock");

    // Clock running in reset
    running = 1'b1;
    repeat (10) @(negedge tclk);
    expect_reset_values("reset with clock");

    // Normal mode after release, the other pins still unknown
    test_en = 1'b0;
    rst_n   = 1'b1;
    repeat (50) @(negedge tclk);
    expect_reset_values("normal mode, unknown pins");

    // Normal mode, every pin known
    start    = 1'b0;
    sweep    = 1'b0;
    channel  = 1'b1;
    floating = 1'b0;
    repeat (50) @(negedge tclk);
    expect_reset_values("normal mode");

    // Full run on the pair with the slow count, then reset in the middle of
    // the frame
    test_en = 1'b1;
    rate    = 2'b11;
    repeat (10) @(negedge tclk);
    pulse_start(3'd2, 1'b0);
    fork
      read_frame(counts, best, latency);
      begin
        wait (done === 1'b1);
        repeat (20) @(posedge tclk);
        #1.3;
        rst_n = 1'b0;
        #0.1;
        expect_reset_values("reset during frame");
      end
    join_any
    disable fork;

    // The aborted frame is not checked, only the known outputs
    repeat (5) @(negedge tclk);
    expect_reset_values("held in reset");
    rst_n = 1'b1;

    // Release is re-timed by two tclk edges, so start waits for it
    @(posedge tclk);
    #0.1;
    expect_true(dut.reset_n === 1'b0, "release re-timed");
    repeat (2) @(negedge tclk);

    // A run on the first channel after the abort completes
    channel = 1'b0;
    rate    = 2'b00;
    pulse_start(3'd4, 1'b0);
    read_frame(counts, best, latency);
    expect_single(counts, best, 3'd4, 8'd0, 3'd4);

    // Reset during a slow count hands rate_sel back to the pins at once
    rate   = 2'b11;
    enable = 1'b1;
    pulse_start(3'd1, 1'b0);
    wait (rate_sel === 2'b11);
    repeat (40) @(negedge tclk);
    #1.3;
    rst_n = 1'b0;
    #0.1;
    expect_reset_values("reset during the slow count");
    repeat (3) @(negedge tclk);
    rst_n = 1'b1;
    repeat (3) @(negedge tclk);
    pulse_start(3'd1, 1'b0);
    read_frame(counts, best, latency);
    expect_true(counts[1] == 8'd0 && slow_count == 8'd0,
                $sformatf("count %0d and slow count %0d after the abort", counts[1], slow_count));

    // Reset with the clock stopped high
    @(posedge tclk);
    running = 1'b0;
    #1;
    rst_n = 1'b0;
    #1;
    expect_reset_values("reset with clock high");

    watching = 1'b0;
    expect_true(samples > 1000, $sformatf("monitor saw only %0d samples", samples));
    $display("unknown_outputs = %0d", $countones(unknown));
    finish_bench("tb_reset");
  end

  initial begin
    #100us;
    $display("FAIL tb_reset (watchdog)");
    $finish;
  end

endmodule
