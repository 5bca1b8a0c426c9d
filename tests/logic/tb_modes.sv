// ---------------------------------------------------------------------------
// tb_modes.sv    Normal mode, PRBS7 transmitter and mode changes
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_modes;

  logic       tclk = 1'b0;
  logic       rst_n, test_en, start, sweep, channel, enable, rx_data, rx_pair;
  logic [2:0] code;
  logic [1:0] rate;
  wire        tx_bit, enable_sel, sdo, done;
  wire  [1:0] source_en;
  wire  [2:0] code_sel;
  wire  [1:0] rate_sel;

  `include "bench.svh"

  localparam int SENT = 400;

  winlux_test dut (.*);

  logic running = 1'b1;

  always begin
    #(PERIOD / 2);
    if (running)
      tclk = ~tclk;
  end

  logic delayed = 1'b0;
  always @(tx_bit) delayed <= #(8.8) tx_bit;
  assign rx_data = channel ? ~delayed : delayed;
  assign rx_pair = channel ? delayed : ~delayed;

  // ---------------------------------------------------------------------------
  // Transmitter capture
  // ---------------------------------------------------------------------------
  // Bit n is taken in the n-th cycle after test_en leaves its synchroniser.
  task automatic capture(output logic [SENT-1:0] bits);
    @(negedge tclk);
    test_en = 1'b1;
    repeat (1 + SYNC_EDGES) @(posedge tclk);
    for (int n = 0; n < SENT; n++) begin
      @(negedge tclk);
      bits[n] = tx_bit;
    end
  endtask

  // b[n] = b[n-6] xor b[n-7], with seven ones before the first bit
  task automatic check_prbs(input logic [SENT-1:0] bits);
    logic [SENT+6:0] stream;
    int              ones;
    int              bad;

    stream = {bits, 7'h7f};
    bad    = 0;
    for (int n = 7; n < SENT + 7; n++)
      if (stream[n] !== (stream[n-6] ^ stream[n-7]))
        bad++;
    expect_true(bad == 0, $sformatf("%0d bits break x^7 + x^6 + 1", bad));

    ones = 0;
    for (int n = 0; n < 127; n++)
      ones += bits[n];
    expect_true(ones == 64, $sformatf("%0d ones in one period, expected 64", ones));

    for (int n = 0; n + 127 < SENT; n++)
      if (bits[n] !== bits[n + 127])
        bad++;
    expect_true(bad == 0, "period is 127");
  endtask

  initial begin
    logic [SENT-1:0] first_bits, second_bits;
    logic [7:0][7:0] counts;
    logic [2:0]      best;
    int              latency;

    reset_dut();

    // Normal mode, clock running
    for (int value = 0; value < 8; value++) begin
      @(negedge tclk);
      code    = 3'(value);
      channel = value[0];
      #0.2;
      expect_true(code_sel === code, $sformatf("code_sel %b follows code %b", code_sel, code));
      expect_true(source_en === 2'b00, "both sources off in normal mode");
    end
    channel = 1'b0;
    pulse_start(3'd3, 1'b0);
    repeat (1000) begin
      @(negedge tclk);
      expect_true(tx_bit === 1'b0, "tx_bit low in normal mode");
      expect_true(done === 1'b0 && sdo === 1'b0, "start ignored in normal mode");
      expect_true(code_sel === code, "code_sel follows code in normal mode");
      expect_true(source_en === 2'b00, "both sources off in normal mode");
    end

    // Normal mode, clock stopped
    running = 1'b0;
    for (int value = 7; value >= 0; value--) begin
      #3.1;
      code    = 3'(value);
      channel = value[1];
      #0.2;
      expect_true(code_sel === code, "code_sel follows code with the clock stopped");
      expect_true(source_en === 2'b00, "both sources off with the clock stopped");
    end
    channel = 1'b0;
    running = 1'b1;

    // Transmitter, twice from normal mode
    capture(first_bits);
    check_prbs(first_bits);
    code = 3'd6;
    #0.2;
    expect_true(code_sel !== 3'd6, "code_sel registered in test mode");
    @(posedge tclk);
    #0.2;
    expect_true(code_sel === 3'd6, "code_sel follows code in test mode before a run");
    @(negedge tclk);
    test_en = 1'b0;
    repeat (5) @(negedge tclk);
    capture(second_bits);
    expect_true(first_bits === second_bits, "sequence restarts from the seed");

    // test_en dropped in the middle of a run
    pulse_start(3'd1, 1'b0);
    repeat (300) @(negedge tclk);
    expect_true(code_sel === 3'd1, "code_sel shows the code under test");
    expect_true(source_en === 2'b01, "first source on during a run");
    test_en = 1'b0;
    code    = 3'd4;
    #0.2;
    expect_true(source_en === 2'b00, "source off as soon as test_en falls");
    repeat (2) @(negedge tclk);
    expect_true(code_sel === 3'd4, "code_sel returns to the pins");
    repeat (1000) begin
      @(negedge tclk);
      expect_true(done === 1'b0 && sdo === 1'b0 && tx_bit === 1'b0,
                  "run abandoned when test_en falls");
      expect_true(source_en === 2'b00, "sources off after test_en falls");
    end

    // Source enables in test mode: the selected one only, from the third
    // rising edge after test_en or one edge after the channel register
    for (int selected = 0; selected < 2; selected++) begin
      logic [1:0] first_source, second_source;

      first_source  = selected ? 2'b10 : 2'b01;
      second_source = ~first_source;
      @(negedge tclk);
      channel = selected[0];
      repeat (3) @(negedge tclk);
      test_en = 1'b1;
      for (int edges = 1; edges <= 4; edges++) begin
        @(posedge tclk);
        #0.2;
        expect_true(source_en === ((edges < 3) ? 2'b00 : first_source),
                    $sformatf("channel %0d: source_en %b on edge %0d after test_en",
                              selected, source_en, edges));
      end
      @(negedge tclk);
      channel = ~channel;
      for (int edges = 1; edges <= 3; edges++) begin
        @(posedge tclk);
        #0.2;
        expect_true(source_en === ((edges < 2) ? first_source : second_source),
                    $sformatf("channel %0d to %0d: source_en %b on edge %0d", selected,
                              1 - selected, source_en, edges));
      end

      // Clock stopped in test mode
      running = 1'b0;
      #7.3;
      test_en = 1'b0;
      #0.2;
      expect_true(source_en === 2'b00, "source off with the clock stopped");
      #7.3;
      test_en = 1'b1;
      #0.2;
      expect_true(source_en === second_source, "source back on its flop with the clock stopped");
      #7.3;
      test_en = 1'b0;
      running = 1'b1;
      repeat (5) @(negedge tclk);
      expect_true(source_en === 2'b00, "sources off in normal mode");
    end
    channel = 1'b0;

    // A run after the mode change completes
    @(negedge tclk);
    test_en = 1'b1;
    pulse_start(3'd1, 1'b0);
    read_frame(counts, best, latency);
    expect_single(counts, best, 3'd1, 8'd0, 3'd1);

    // A second start during a run restarts it
    pulse_start(3'd6, 1'b0);
    expect_true(done === 1'b0, "done cleared by start");
    repeat (200) @(negedge tclk);
    pulse_start(3'd2, 1'b0);
    read_frame(counts, best, latency);
    expect_single(counts, best, 3'd2, 8'd0, 3'd2);

    finish_bench("tb_modes");
  end

  initial begin
    #100us;
    $display("FAIL tb_modes (watchdog)");
    $finish;
  end

endmodule
