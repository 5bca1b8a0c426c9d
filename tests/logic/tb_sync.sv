// ---------------------------------------------------------------------------
// tb_sync.sv    Pin synchronisers, held registers and long start pulses
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_sync;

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

  // ---------------------------------------------------------------------------
  // Receiver output: loop-back, or a toggle asynchronous to tclk
  // ---------------------------------------------------------------------------
  logic delayed  = 1'b0;
  logic toggling = 1'b0;
  logic noise    = 1'b0;

  always @(tx_bit) delayed <= #(16.7) tx_bit;
  always #1.7 noise = ~noise;
  assign rx_data = toggling ? noise : delayed;
  assign rx_pair = toggling ? ~noise : ~delayed;

  // ---------------------------------------------------------------------------
  // Registers that must hold still in normal mode
  // ---------------------------------------------------------------------------
  wire [95:0] held = {dut.rise_early_data, dut.rise_early_pair, dut.rise_sample,
                      dut.fall_early_data, dut.fall_early_pair, dut.fall_sample,
                      dut.rise_checker.history, dut.rise_checker.reference,
                      dut.rise_checker.locked, dut.fall_checker.history,
                      dut.fall_checker.reference, dut.fall_checker.locked,
                      dut.fall_miss_late, dut.rise_errors, dut.fall_errors,
                      dut.state, dut.timer, dut.pattern, tx_bit};

  int done_rises = 0;
  always @(posedge done) done_rises++;

  task automatic expect_no_run(input int cycles, input string what);
    int rises;

    rises = done_rises;
    repeat (cycles) begin
      @(negedge tclk);
      expect_true(dut.state == dut.IDLE || dut.state == dut.FINISHED, what);
    end
    expect_true(done_rises == rises, what);
  endtask

  initial begin
    logic [7:0][7:0] counts;
    logic [2:0]      best;
    logic [95:0]     snapshot;
    int              latency;
    int              edges;

    reset_dut();

    // Normal mode with a toggling receiver, start and sweep
    toggling = 1'b1;
    repeat (5) @(negedge tclk);
    snapshot = held;
    for (int n = 0; n < 400; n++) begin
      @(negedge tclk);
      start   = (n % 7 == 3);
      sweep   = n[4];
      channel = n[3];
      expect_true(held === snapshot, $sformatf("register moved in normal mode: %h to %h",
                                               snapshot, held));
      expect_true(source_en === 2'b00, "a source enabled in normal mode");
      snapshot = held;
    end
    start    = 1'b0;
    channel  = 1'b0;
    toggling = 1'b0;

    // test_en passes two synchroniser flops, so bit 0 leaves on the third
    // rising edge and the first one (bit 6) on the ninth. The first source
    // is enabled with bit 0.
    @(negedge tclk);
    test_en = 1'b1;
    edges   = 0;
    while (tx_bit !== 1'b1 && edges < 20) begin
      @(posedge tclk);
      #0.1;
      edges++;
      expect_true(source_en === ((edges < 3) ? 2'b00 : 2'b01),
                  $sformatf("source_en %b on edge %0d", source_en, edges));
    end
    expect_true(edges == 9, $sformatf("first one of tx_bit on edge %0d, expected 9", edges));

    // The unselected input's flops hold still while rx_pair toggles
    snapshot = {dut.rise_early_pair, dut.fall_early_pair};
    repeat (20) begin
      @(negedge tclk);
      expect_true({dut.rise_early_pair, dut.fall_early_pair} === snapshot[1:0],
                  "the pair's flops moved with the first channel selected");
    end

    // start held high through a whole run gives one run
    @(negedge tclk);
    code  = 3'd3;
    sweep = 1'b0;
    start = 1'b1;
    read_frame(counts, best, latency);
    expect_single(counts, best, 3'd3, 8'd0, 3'd3);
    expect_no_run(600, "start held high restarted the run");
    expect_true(done === 1'b1, "done held while start stays high");
    start = 1'b0;
    expect_no_run(50, "start falling began a run");
    expect_true(done_rises == 1, $sformatf("done rose %0d times, expected once", done_rises));

    // start already high when test mode begins is no rising edge
    @(negedge tclk);
    test_en = 1'b0;
    start   = 1'b1;
    repeat (10) @(negedge tclk);
    test_en = 1'b1;
    expect_no_run(400, "start high before test mode began a run");
    start = 1'b0;
    repeat (5) @(negedge tclk);

    // A pulse between two rising edges is never seen
    @(posedge tclk);
    #0.5 start = 1'b1;
    #2.0 start = 1'b0;
    expect_no_run(400, "a pulse between rising edges began a run");

    // A one-cycle pulse gives a run
    pulse_start(3'd6, 1'b0);
    read_frame(counts, best, latency);
    expect_single(counts, best, 3'd6, 8'd0, 3'd6);
    expect_true(done_rises == 2, $sformatf("done rose %0d times, expected twice", done_rises));

    finish_bench("tb_sync");
  end

  initial begin
    #100us;
    $display("FAIL tb_sync (watchdog)");
    $finish;
  end

endmodule
