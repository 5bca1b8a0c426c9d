// ---------------------------------------------------------------------------
// tb_slow.sv    Slow count, rate_sel and enable_sel
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_slow;

  logic       tclk = 1'b0;
  logic       rst_n, test_en, start, sweep, channel, enable, rx_data, rx_pair;
  logic [2:0] code;
  logic [1:0] rate;
  wire        tx_bit, enable_sel, sdo, done;
  wire  [1:0] source_en;
  wire  [2:0] code_sel;
  wire  [1:0] rate_sel;

  `include "bench.svh"

  localparam int SETTLE    = 512;
  localparam int SLOW_WAIT = 2;
  localparam int FILL      = 7;
  localparam int LOCK_RUN  = 16;
  localparam int LOCK_LIMIT = 381;
  // From the rising edge of rate_sel to its falling edge, when both checkers
  // lock at once and when the later lock comes last in the search
  localparam int SLOW_FIRST = 8 * (SLOW_WAIT + FILL + LOCK_RUN + 128) + 2;
  localparam int SLOW_LAST  = 8 * (SLOW_WAIT + LOCK_LIMIT + 128) + 2;

  winlux_test #(.SETTLE(SETTLE)) dut (.*);

  always #(PERIOD / 2) tclk = ~tclk;

  // ---------------------------------------------------------------------------
  // Receiver model
  // ---------------------------------------------------------------------------
  // The received bit is flipped at PRBS7 states that depend on the rate
  // setting. Every code gets one flip a period at 200 Mb/s, codes other than
  // 5 and 6 a second, and the 25 Mb/s setting three, so a slow count taken
  // with rate_sel left at 00 reads 1 or 2 instead of 3. stuck holds the
  // output low at the 25 Mb/s setting alone.
  realtime latency = 12.3;
  logic    stuck   = 1'b0;
  logic    received = 1'b0;

  wire [6:0] state        = dut.pattern;
  wire       slow_setting = rate_sel == 2'b11;
  wire       fast_flip    = state == 7'h79 || (state == 7'h12 && code_sel != 3'd5 && code_sel != 3'd6);
  wire       slow_flip    = state == 7'h10 || state == 7'h53 || state == 7'h76;
  wire       sent         = slow_setting ? (stuck ? 1'b0 : tx_bit ^ slow_flip) : tx_bit ^ fast_flip;

  always @(sent) received <= #(latency) sent;
  assign rx_data = channel ? ~received : received;
  assign rx_pair = channel ? received : ~received;

  // ---------------------------------------------------------------------------
  // Monitors
  // ---------------------------------------------------------------------------
  // Counted on each rising edge, just after it: cycles at 25 Mb/s, tx_bit
  // changes away from a slow step, code_sel moves while slow, and the edge
  // of the last code_sel move before rate_sel rose.
  int   slow_cycles  = 0;
  int   slow_rises   = 0;
  int   beat_errors  = 0;
  int   code_moves   = 0;
  int   edges        = 0;
  int   code_edge    = 0;
  int   rise_edge    = 0;
  logic last_tx      = 1'b0;
  logic last_slow    = 1'b0;
  logic [2:0] last_code_sel = 3'd0;
  int   beat         = 0;

  always @(posedge tclk) begin
    #0.1;
    edges++;
    if (code_sel !== last_code_sel) begin
      code_edge = edges;
      if (slow_setting)
        code_moves++;
    end
    if (slow_setting) begin
      slow_cycles++;
      if (!last_slow) begin
        slow_rises++;
        rise_edge = edges;
        beat      = 0;
      end else begin
        beat = (beat + 1) % 8;
        if (tx_bit !== last_tx && beat != 0)
          beat_errors++;
      end
    end
    expect_true(rate_sel === 2'b00 || rate_sel === 2'b11 || !test_en,
                $sformatf("rate_sel %b in test mode", rate_sel));
    last_tx       = tx_bit;
    last_slow     = slow_setting;
    last_code_sel = code_sel;
  end

  // enable_sel stays high throughout test mode
  int enable_drops = 0;

  always @(enable_sel)
    if (dut.test_mode && test_en && enable_sel !== 1'b1)
      enable_drops++;

  // ---------------------------------------------------------------------------
  // One run
  // ---------------------------------------------------------------------------
  task automatic slow_run(input string label, input logic [2:0] tested, input logic sweep_value,
                          input logic [1:0] rate_value, input logic channel_value,
                          output logic [7:0][7:0] counts, output logic [2:0] best);
    int latency_cycles;

    @(negedge tclk);
    channel     = channel_value;
    rate        = rate_value;
    slow_cycles = 0;
    slow_rises  = 0;
    beat_errors = 0;
    code_moves  = 0;
    pulse_start(tested, sweep_value);
    rate = ~rate_value;
    read_frame(counts, best, latency_cycles);
    expect_true(beat_errors == 0, $sformatf("%s: %0d slow bits shorter than 8 cycles", label,
                                            beat_errors));
    expect_true(code_moves == 0, $sformatf("%s: code_sel moved at 25 Mb/s", label));
    expect_true(rate_sel === 2'b00, $sformatf("%s: rate_sel %b after the run", label, rate_sel));
    $display("  %s: counts %h, best %0d, slow count %0d, %0d cycles at 25 Mb/s", label, counts,
             best, slow_count, slow_cycles);
  endtask

  initial begin
    logic [7:0][7:0] counts;
    logic [2:0]      best;

    reset_dut();

    // Normal mode passes the pins through, with tclk running or not
    for (int value = 0; value < 8; value++) begin
      @(negedge tclk);
      {enable, rate} = 3'(value);
      #0.1;
      expect_true(rate_sel === rate && enable_sel === enable,
                  $sformatf("normal mode: rate_sel %b enable_sel %b from %b %b", rate_sel,
                            enable_sel, rate, enable));
    end

    // Test mode holds the receiver on at 200 Mb/s until a slow count
    enable  = 1'b0;
    rate    = 2'b11;
    test_en = 1'b1;
    repeat (SYNC_EDGES + 1) @(negedge tclk);
    expect_true(enable_sel === 1'b1, "enable_sel high in test mode");
    expect_true(rate_sel === 2'b00, "rate_sel 00 in test mode");
    enable_drops = 0;

    // Single code with the slow count
    slow_run("code 3 with the slow count", 3'd3, 1'b0, 2'b11, 1'b0, counts, best);
    expect_single_slow(counts, best, 3'd3, 8'd2, 3'd3, 8'd3);
    expect_slow_span(1);

    // Rate pins at any other value skip it
    for (int value = 0; value < 3; value++) begin
      slow_run($sformatf("code 5, rate pins %b", 2'(value)), 3'd5, 1'b0, 2'(value), 1'b1,
               counts, best);
      expect_single_slow(counts, best, 3'd5, 8'd1, 3'd5, 8'd255);
      expect_true(slow_cycles == 0, $sformatf("rate_sel at 11 for %0d cycles", slow_cycles));
    end

    // A sweep settles its best code at 200 Mb/s first. Codes 5 and 6 tie
    // with one error, and the centre 5.5 rounds up to 6.
    slow_run("sweep with the slow count", 3'd0, 1'b1, 2'b11, 1'b1, counts, best);
    for (int i = 0; i < 8; i++)
      expect_true(counts[i] == ((i == 5 || i == 6) ? 8'd1 : 8'd2),
                  $sformatf("sweep count[%0d] is %0d", i, counts[i]));
    expect_true(best == 3'd6, $sformatf("best code %0d, expected 6", best));
    expect_true(slow_count == 8'd3, $sformatf("slow count %0d after a sweep, expected 3", slow_count));
    expect_true(code_sel === 3'd6, $sformatf("code_sel %0d after the sweep, expected 6", code_sel));
    expect_true(rise_edge - code_edge == SETTLE + 1,
                $sformatf("rate_sel rose %0d cycles after code_sel took the best code, expected %0d",
                          rise_edge - code_edge, SETTLE + 1));
    expect_slow_span(1);

    // The falling-edge sample leads by one bit at this latency
    latency = 31.0;
    slow_run("code 1, 31 ns latency", 3'd1, 1'b0, 2'b11, 1'b0, counts, best);
    expect_single_slow(counts, best, 3'd1, 8'd2, 3'd1, 8'd3);
    expect_true(dut.fall_ahead === 1'b1, "falling-edge stream ahead at 31 ns");
    expect_slow_span(1);
    latency = 12.3;

    // An output stuck at the slow setting never locks
    stuck = 1'b1;
    slow_run("code 6, stuck at 25 Mb/s", 3'd6, 1'b0, 2'b11, 1'b1, counts, best);
    expect_single_slow(counts, best, 3'd6, 8'd1, 3'd6, 8'd255);
    stuck = 1'b0;

    expect_true(enable_drops == 0, $sformatf("enable_sel fell %0d times in test mode", enable_drops));

    // Leaving test mode during the slow count hands both selects to the pins
    @(negedge tclk);
    rate = 2'b11;
    pulse_start(3'd2, 1'b0);
    wait (rate_sel === 2'b11);
    repeat (100) @(negedge tclk);
    rate    = 2'b01;
    enable  = 1'b0;
    test_en = 1'b0;
    #0.1;
    expect_true(rate_sel === 2'b01 && enable_sel === 1'b0,
                $sformatf("rate_sel %b enable_sel %b as test_en falls", rate_sel, enable_sel));
    repeat (4) @(negedge tclk);
    expect_true(dut.slow === 1'b0 && tx_bit === 1'b0 && done === 1'b0, "idle after test mode");

    finish_bench("tb_slow");
  end

  // rate_sel at 11 in one spell, for the slow count's cycles
  task automatic expect_slow_span(input int spells);
    expect_true(slow_rises == spells, $sformatf("rate_sel rose %0d times in a run", slow_rises));
    expect_true(slow_cycles >= SLOW_FIRST && slow_cycles <= SLOW_LAST,
                $sformatf("rate_sel at 11 for %0d cycles, expected %0d to %0d", slow_cycles,
                          SLOW_FIRST, SLOW_LAST));
  endtask

  // Frame of a single-code run with its slow count
  task automatic expect_single_slow(input logic [7:0][7:0] counts, input logic [2:0] best,
                                    input logic [2:0] tested, input logic [7:0] count,
                                    input logic [2:0] best_expected, input logic [7:0] slow);
    for (int i = 0; i < 8; i++)
      expect_true(counts[i] == ((i == tested) ? count : 8'd255),
                  $sformatf("count[%0d] is %0d", i, counts[i]));
    expect_true(best == best_expected, $sformatf("best code is %0d, expected %0d", best,
                                                 best_expected));
    expect_true(slow_count == slow, $sformatf("slow count is %0d, expected %0d", slow_count, slow));
  endtask

  initial begin
    #300us;
    $display("FAIL tb_slow (watchdog)");
    $finish;
  end

endmodule
