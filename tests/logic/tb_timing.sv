// ---------------------------------------------------------------------------
// tb_timing.sv    Cycles from start to done at the product's SETTLE
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_timing;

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

  // The selected input follows tx_bit, or stays low so that no code locks,
  // and the other carries what would give the opposite result
  logic stuck   = 1'b0;
  logic delayed = 1'b0;
  always @(tx_bit) delayed <= #(1.3) tx_bit;
  wire selected = stuck ? 1'b0 : delayed;
  wire other    = stuck ? delayed : ~delayed;
  assign rx_data = channel ? other : selected;
  assign rx_pair = channel ? selected : other;

  // Edge 0 is the rising edge that first samples start high, and the count
  // ends on the edge on which done rises.
  task automatic expect_done_edge(input string label, input logic sweep_value,
                                  input logic [1:0] rate_value, input logic channel_value,
                                  input int expected);
    int edges = 0;
    reset_dut();
    channel = channel_value;
    test_en = 1'b1;
    repeat (10) @(negedge tclk);
    sweep = sweep_value;
    rate  = rate_value;
    code  = 3'd4;
    start = 1'b1;
    @(posedge tclk);
    @(negedge tclk);
    start = 1'b0;
    while (done !== 1'b1 && edges <= 8 * DONE_TIMEOUT) begin
      @(posedge tclk);
      edges++;
      #0.1;
    end
    expect_true(edges == expected,
                $sformatf("%s, rate pins %b, channel %0b: done rose on edge %0d, expected %0d",
                          label, rate_value, channel_value, edges, expected));
    test_en = 1'b0;
  endtask

  initial begin
    expect_done_edge("single code", 1'b0, 2'b00, 1'b0, 1704);
    expect_done_edge("single code", 1'b0, 2'b10, 1'b1, 1704);
    expect_done_edge("single code", 1'b0, 2'b11, 1'b0, 2931);
    expect_done_edge("single code", 1'b0, 2'b11, 1'b1, 2931);
    expect_done_edge("clean sweep", 1'b1, 2'b01, 1'b0, 13534);
    expect_done_edge("clean sweep", 1'b1, 2'b00, 1'b1, 13534);
    expect_done_edge("clean sweep", 1'b1, 2'b11, 1'b0, 16298);
    expect_done_edge("clean sweep", 1'b1, 2'b11, 1'b1, 16298);
    stuck = 1'b1;
    expect_done_edge("sweep with no lock", 1'b1, 2'b00, 1'b0, 15366);
    expect_done_edge("sweep with no lock", 1'b1, 2'b00, 1'b1, 15366);
    expect_done_edge("sweep with no lock", 1'b1, 2'b11, 1'b0, 19976);
    expect_done_edge("sweep with no lock", 1'b1, 2'b11, 1'b1, 19976);
    finish_bench("tb_timing");
  end

endmodule
