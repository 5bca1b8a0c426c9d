// ---------------------------------------------------------------------------
// tb_stuck.sv    Stuck, inverted or noisy receiver output never passes
// ---------------------------------------------------------------------------
`timescale 1ns/1ps

module tb_stuck;

  logic       tclk = 1'b0;
  logic       rst_n, test_en, start, sweep, channel, enable, rx_data, rx_pair;
  logic [2:0] code;
  logic [1:0] rate;
  wire        tx_bit, enable_sel, sdo, done;
  wire  [1:0] source_en;
  wire  [2:0] code_sel;
  wire  [1:0] rate_sel;

  `include "bench.svh"

  localparam int SETTLE     = 512;
  localparam int LOCK_LIMIT = 381;

  winlux_test #(.SETTLE(SETTLE), .LOCK_LIMIT(LOCK_LIMIT)) dut (.*);

  always #(PERIOD / 2) tclk = ~tclk;

  // ---------------------------------------------------------------------------
  // Receiver output: a level, the loop-back inverted, or the loop-back with
  // every ERROR_SPACING-th bit inverted
  // ---------------------------------------------------------------------------
  // The selected input carries the fault and the other the clean loop-back,
  // so a logic that read the wrong input would lock.
  localparam int ERROR_SPACING = 12;

  typedef enum {LEVEL, INVERTED, NOISY} source_t;

  source_t source  = LEVEL;
  logic    level   = 1'b0;
  logic    delayed = 1'b0;
  logic    faulty;
  int      sent    = 0;

  always @(tx_bit) delayed <= #(16.7) tx_bit;
  always @(posedge tclk) sent <= sent + 1;

  always @*
    case (source)
      LEVEL:    faulty = level;
      INVERTED: faulty = ~delayed;
      default:  faulty = delayed ^ (sent % ERROR_SPACING == 0);
    endcase

  assign rx_data = channel ? delayed : faulty;
  assign rx_pair = channel ? faulty : delayed;

  // ---------------------------------------------------------------------------
  // One run with rx_data held at a level
  // ---------------------------------------------------------------------------
  task automatic stuck_run(input source_t kind, input logic value, input logic [2:0] tested,
                           input logic channel_value);
    logic [7:0][7:0] counts;
    logic [2:0]      best;
    int              latency;
    string           label;

    @(negedge tclk);
    source  = kind;
    level   = value;
    channel = channel_value;
    pulse_start(tested, 1'b0);
    read_frame(counts, best, latency);

    // Every count reads 255, so the widest run is 0 to 7 and its centre 4
    expect_single(counts, best, tested, 8'd255, 3'd4);
    expect_true(dut.rise_checker.locked === 1'b0, "rising checker never locked");
    expect_true(dut.fall_checker.locked === 1'b0, "falling checker never locked");
    expect_true(latency >= SETTLE + LOCK_LIMIT,
                $sformatf("run took %0d cycles, less than the lock limit", latency));
    if (kind == LEVEL)
      label = $sformatf("input at %0b", value);
    else if (kind == INVERTED)
      label = "inverted loop-back";
    else
      label = $sformatf("one error in %0d bits", ERROR_SPACING);
    $display("  channel %0b, %s, code %0d: count %0d, best %0d, %0d cycles",
             channel_value, label, tested, counts[tested], best, latency);
  endtask

  initial begin
    reset_dut();
    test_en = 1'b1;

    stuck_run(LEVEL, 1'b0, 3'd6, 1'b0);
    stuck_run(LEVEL, 1'b1, 3'd1, 1'b0);
    stuck_run(LEVEL, 1'b0, 3'd4, 1'b1);
    stuck_run(LEVEL, 1'b1, 3'd3, 1'b1);
    stuck_run(LEVEL, 1'b0, 3'd5, 1'b0);

    // Every prediction of an inverted PRBS7 fails, since an even number of
    // inverted taps predicts the true bit. An error every 12 bits breaks
    // the prediction 0, 6 and 7 bits after it, so no 16 agree in a row.
    stuck_run(INVERTED, 1'b0, 3'd2, 1'b0);
    stuck_run(INVERTED, 1'b0, 3'd0, 1'b1);
    stuck_run(NOISY, 1'b0, 3'd7, 1'b1);
    stuck_run(NOISY, 1'b0, 3'd2, 1'b0);

    finish_bench("tb_stuck");
  end

  initial begin
    #100us;
    $display("FAIL tb_stuck (watchdog)");
    $finish;
  end

endmodule
