// ---------------------------------------------------------------------------
// tb_channel.sv    Eight-code sweep through a planned channel
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_channel;

  localparam realtime PERIOD     = 5.0;
  localparam int      FRAME_BITS = 75;
  localparam int      SYNC_EDGES = 2;
  localparam int      TIMEOUT    = 70000;
  localparam int      SLOW       = 8;

  logic       tclk = 1'b0;
  logic       rst_n, test_en, start, sweep, channel, enable;
  logic       rx_data, rx_pair;
  logic [2:0] code;
  logic [1:0] rate;
  wire        tx_bit, enable_sel, sdo, done;
  wire  [1:0] source_en;
  wire  [2:0] code_sel;
  wire  [1:0] rate_sel;

  winlux_test dut (.*);

  always #(PERIOD / 2) tclk = ~tclk;

  // ---------------------------------------------------------------------------
  // Plan
  // ---------------------------------------------------------------------------
  // Nine lines, code 0 first and the 25 Mb/s channel last, each with the
  // latency in ps, the flip mask in hex (bit k flips PRBS7 position k) and
  // the expected count, then a line with the expected best code.
  int           latency_ps [9];
  logic [127:0] mask       [9];
  int           expected   [9];
  int           expected_best;
  logic         selected = 1'b0;
  int           failures = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s", what);
  endtask

  task automatic read_plan();
    string path;
    int    file, parsed;

    if (!$value$plusargs("channel=%b", selected) || selected === 1'bx) begin
      fail("no +channel= argument of 0 or 1");
      return;
    end
    if (!$value$plusargs("plan=%s", path)) begin
      fail("no +plan= argument");
      return;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      fail($sformatf("cannot open %s", path));
      return;
    end
    for (int i = 0; i < 9; i++) begin
      parsed = $fscanf(file, "%d %h %d\n", latency_ps[i], mask[i], expected[i]);
      if (parsed != 3 || latency_ps[i] < 1 || mask[i][127] !== 1'b0 ||
          expected[i] < 0 || expected[i] > 255)
        fail($sformatf("plan line %0d unreadable", i + 1));
    end
    if ($fscanf(file, "%d\n", expected_best) != 1 || expected_best < 0 || expected_best > 7)
      fail("plan has no best code");
    $fclose(file);
  endtask

  // ---------------------------------------------------------------------------
  // Channel
  // ---------------------------------------------------------------------------
  // Position 0 is the first bit of tx_bit after test_en, which leaves on the
  // third rising edge after test_en rises. Each bit is checked against a
  // local PRBS7, flipped by the mask of the code on code_sel and delayed by
  // that code's latency. While rate_sel is 11 the 25 Mb/s channel applies
  // instead, and a bit lasts eight edges from the one on which rate_sel rose.
  // The planned channel reaches the selected input, and the other input
  // carries it inverted, which never locks.
  logic       sending  = 1'b0;
  int         position = -1;
  logic [6:0] local_pattern = 7'h7f;
  int         tx_errors = 0;
  logic       received = 1'b0;
  logic       slow_before = 1'b0;
  int         beat = 0;
  int         path;
  int         slow_edges = 0;
  int         slow_code_errors = 0;

  assign rx_data = selected ? ~received : received;
  assign rx_pair = selected ? received : ~received;

  always @(posedge tclk) begin
    #0.001;
    if (!sending) begin
      position      = -1;
      local_pattern = 7'h7f;
    end else begin
      if (!slow_before || beat == 7) begin
        beat          = 0;
        position      = (position + 1) % 127;
        local_pattern = {local_pattern[5:0], local_pattern[5] ^ local_pattern[6]};
      end else begin
        beat++;
      end
      if (tx_bit !== local_pattern[0])
        tx_errors++;
      path = (rate_sel === 2'b11) ? SLOW : code_sel;
      received <= #(latency_ps[path] / 1000.0 - 0.001) tx_bit ^ mask[path][position];
    end
    slow_before = rate_sel === 2'b11;
    if (sending && slow_before) begin
      slow_edges++;
      slow_code_errors += (code_sel !== 3'(expected_best));
    end
  end

  // ---------------------------------------------------------------------------
  // Sweep and frame
  // ---------------------------------------------------------------------------
  initial begin
    logic [FRAME_BITS-1:0] frame, frame_expected;
    int                    cycles;
    int                    count;
    int                    wrong;

    read_plan();
    rst_n   = 1'b0;
    test_en = 1'b0;
    start   = 1'b0;
    sweep   = 1'b0;
    code    = 3'd0;
    rate    = 2'b11;
    enable  = 1'b0;
    channel = selected;
    repeat (3) @(negedge tclk);
    rst_n = 1'b1;
    repeat (4) @(negedge tclk);

    test_en = 1'b1;
    repeat (SYNC_EDGES) @(negedge tclk);
    sending = 1'b1;
    repeat (20) @(negedge tclk);

    code  = 3'd3;
    sweep = 1'b1;
    start = 1'b1;
    @(negedge tclk);
    start = 1'b0;

    // Only the selected source is enabled throughout the sweep, and the
    // receiver is held on
    cycles = 0;
    wrong  = 0;
    while (done !== 1'b1 && cycles < TIMEOUT) begin
      @(posedge tclk);
      #0.1;
      cycles++;
      wrong += (source_en !== (selected ? 2'b10 : 2'b01)) || enable_sel !== 1'b1;
    end
    if (wrong != 0)
      fail($sformatf("source_en off the selected channel %0b or enable_sel low in %0d cycles",
                     selected, wrong));
    if (slow_edges == 0)
      fail("rate_sel never reached 11");
    if (slow_code_errors != 0)
      fail($sformatf("code_sel off the best code in %0d cycles at 25 Mb/s", slow_code_errors));
    if (done !== 1'b1) begin
      fail($sformatf("done not risen after %0d cycles", TIMEOUT));
    end else begin
      for (int k = 0; k < FRAME_BITS; k++) begin
        @(negedge tclk);
        if (sdo !== 1'b0 && sdo !== 1'b1)
          fail($sformatf("frame bit %0d is %b", k, sdo));
        frame[FRAME_BITS - 1 - k] = sdo;
      end
      @(negedge tclk);
      if (sdo !== 1'b0)
        fail("sdo not low after the frame");

      for (int i = 0; i < 8; i++) begin
        count = frame[FRAME_BITS - 1 - 8*i -: 8];
        frame_expected[FRAME_BITS - 1 - 8*i -: 8] = 8'(expected[i]);
        if (count != expected[i])
          fail($sformatf("count of code %0d is %0d, expected %0d", i, count, expected[i]));
      end
      frame_expected[10:8] = 3'(expected_best);
      frame_expected[7:0]  = 8'(expected[SLOW]);
      if (frame[10:8] != expected_best)
        fail($sformatf("best code is %0d, expected %0d", frame[10:8], expected_best));
      if (frame[7:0] != expected[SLOW])
        fail($sformatf("slow count is %0d, expected %0d", frame[7:0], expected[SLOW]));
      if (frame !== frame_expected)
        fail($sformatf("frame %h, expected %h", frame, frame_expected));
      $display("  sweep on channel %0b in %0d cycles, frame %h", selected, cycles, frame);
    end

    if (tx_errors != 0)
      fail($sformatf("tx_bit left PRBS7 at %0d positions", tx_errors));
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
