// ---------------------------------------------------------------------------
// tb_channel.sv    Eight-code sweep through a planned channel
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_channel;

  localparam realtime PERIOD     = 5.0;
  localparam int      FRAME_BITS = 67;
  localparam int      SYNC_EDGES = 2;
  localparam int      TIMEOUT    = 60000;

  logic       tclk = 1'b0;
  logic       rst_n, test_en, start, sweep, channel;
  logic       rx_data, rx_pair;
  logic [2:0] code;
  wire        tx_bit, sdo, done;
  wire  [1:0] source_en;
  wire  [2:0] code_sel;

  winlux_test dut (.*);

  always #(PERIOD / 2) tclk = ~tclk;

  // ---------------------------------------------------------------------------
  // Plan
  // ---------------------------------------------------------------------------
  // Eight lines, code 0 first, each with the latency in ps, the flip mask in
  // hex (bit k flips PRBS7 position k) and the expected count, then a line
  // with the expected best code.
  int           latency_ps [8];
  logic [127:0] mask       [8];
  int           expected   [8];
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
    for (int i = 0; i < 8; i++) begin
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
  // that code's latency. The planned channel reaches the selected input, and
  // the other input carries it inverted, which never locks.
  logic       sending  = 1'b0;
  int         position = -1;
  logic [6:0] local_pattern = 7'h7f;
  int         tx_errors = 0;
  logic       received = 1'b0;

  assign rx_data = selected ? ~received : received;
  assign rx_pair = selected ? received : ~received;

  always @(posedge tclk) begin
    #0.001;
    if (!sending) begin
      position      = -1;
      local_pattern = 7'h7f;
    end else begin
      position      = (position + 1) % 127;
      local_pattern = {local_pattern[5:0], local_pattern[5] ^ local_pattern[6]};
      if (tx_bit !== local_pattern[0])
        tx_errors++;
      received <= #(latency_ps[code_sel] / 1000.0 - 0.001) tx_bit ^ mask[code_sel][position];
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

    // Only the selected source is enabled throughout the sweep
    cycles = 0;
    wrong  = 0;
    while (done !== 1'b1 && cycles < TIMEOUT) begin
      @(posedge tclk);
      #0.1;
      cycles++;
      wrong += (source_en !== (selected ? 2'b10 : 2'b01));
    end
    if (wrong != 0)
      fail($sformatf("source_en off the selected channel %0b in %0d cycles", selected, wrong));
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
      frame_expected[2:0] = 3'(expected_best);
      if (frame[2:0] != expected_best)
        fail($sformatf("best code is %0d, expected %0d", frame[2:0], expected_best));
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
