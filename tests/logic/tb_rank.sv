// ---------------------------------------------------------------------------
// tb_rank.sv    Best-code rule on the ranking unit
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_rank;

  localparam realtime PERIOD = 5.0;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        launch = 1'b0;
  logic [63:0] counts = '0;
  wire         busy;
  wire  [2:0]  best;

  int failures = 0;

  winlux_test_rank dut (.*);

  always #(PERIOD / 2) clk = ~clk;

  // ---------------------------------------------------------------------------
  // One case, counts listed from code 0 to code 7
  // ---------------------------------------------------------------------------
  task automatic rank_case(input string values, input int expected, input string label);
    int cycles;
    int parsed;
    int value [8];

    parsed = $sscanf(values, "%d %d %d %d %d %d %d %d", value[0], value[1], value[2],
                     value[3], value[4], value[5], value[6], value[7]);
    if (parsed != 8) begin
      failures++;
      $display("  unreadable case: %s", values);
    end else begin
      for (int i = 0; i < 8; i++)
        counts[8*i +: 8] = value[i];
      @(negedge clk);
      launch = 1'b1;
      @(negedge clk);
      launch = 1'b0;

      cycles = 0;
      while (busy === 1'b1 && cycles < 20) begin
        @(negedge clk);
        cycles++;
      end

      if (busy !== 1'b0 || best !== 3'(expected)) begin
        failures++;
        $display("  mismatch: %s (%s) gives %0d, expected %0d", values, label, best, expected);
      end else begin
        $display("  %-32s -> %0d  %s", values, best, label);
      end
    end
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;
    @(negedge clk);

    rank_case("0 0 0 5 0 0 0 9", 5, "equal widths, higher run wins");
    rank_case("255 255 255 255 255 255 255 255", 4, "all 255, centre 3.5");
    rank_case("255 255 255 255 0 255 255 255", 4, "code 4 alone measured");
    rank_case("0 255 255 255 255 255 255 255", 0, "code 0 alone measured");
    rank_case("255 255 255 255 255 255 255 0", 7, "code 7 alone measured");
    rank_case("2 2 2 2 9 2 2 9", 2, "lower run wider");
    rank_case("2 2 9 2 2 2 9 9", 4, "higher run wider");
    rank_case("1 1 3 3 1 1 3 3", 5, "widths 2 and 2, centre 4.5");
    rank_case("0 0 0 0 9 9 9 9", 2, "width 4 at the bottom");
    rank_case("9 0 0 0 0 0 0 0", 4, "width 7 at the top");
    rank_case("0 9 9 9 9 9 9 0", 7, "single codes at both ends");
    rank_case("0 1 0 1 0 1 0 1", 6, "alternating");
    rank_case("3 3 3 3 3 2 4 4", 5, "minimum after a wider run");
    rank_case("2 4 3 3 3 3 3 3", 0, "minimum before a wider run");
    rank_case("7 7 7 40 40 7 7 7", 6, "nonzero minimum, two runs");
    rank_case("255 254 254 255 255 255 255 255", 2, "minimum at 254");

    if (failures == 0)
      $display("PASS tb_rank");
    else
      $display("FAIL tb_rank (%0d mismatches)", failures);
    $finish;
  end

endmodule
