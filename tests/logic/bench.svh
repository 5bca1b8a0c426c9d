// ---------------------------------------------------------------------------
// bench.svh    Shared stimulus and frame reader for logic benches
// ---------------------------------------------------------------------------
// Included in the body of a bench that declares the winlux_test pins, so
// the tasks below drive and watch them by name.

localparam realtime PERIOD       = 5.0;
localparam int      FRAME_BITS   = 75;
// A code takes the settling wait (1536 cycles by default), the lock search
// (up to 381) and the 127-bit window, so done must rise within 6000 cycles
// of a single-code start and eight times that of a sweep. A slow count adds
// up to 8 x (4 + 381 + 130) cycles, and a second wait after a sweep.
localparam int      DONE_TIMEOUT = 6000;
localparam int      SLOW_TIMEOUT = 8 * (4 + 381 + 130) + 3100;

int         failures   = 0;
logic [7:0] slow_count = 8'd0;

// ---------------------------------------------------------------------------
// Checks
// ---------------------------------------------------------------------------
function automatic void expect_true(input bit condition, input string what);
  if (!condition) begin
    failures++;
    $display("  mismatch at %0t ps: %s", $time, what);
  end
endfunction

task automatic finish_bench(input string name);
  if (failures == 0)
    $display("PASS %s", name);
  else
    $display("FAIL %s (%0d mismatches)", name, failures);
  $finish;
endtask

// ---------------------------------------------------------------------------
// Stimulus
// ---------------------------------------------------------------------------
task automatic reset_dut();
  rst_n   = 1'b0;
  test_en = 1'b0;
  start   = 1'b0;
  sweep   = 1'b0;
  code    = 3'd0;
  rate    = 2'b00;
  enable  = 1'b0;
  channel = 1'b0;
  repeat (3) @(negedge tclk);
  rst_n = 1'b1;
  repeat (4) @(negedge tclk);
endtask

// Inputs change on the falling edge, away from the sampling edge. start is
// seen through two synchroniser flops, so the run begins on the third rising
// edge that finds it high, and the task returns just after that edge.
localparam int SYNC_EDGES = 2;

task automatic pulse_start(input logic [2:0] value, input logic sweep_value);
  @(negedge tclk);
  code  = value;
  sweep = sweep_value;
  start = 1'b1;
  @(negedge tclk);
  start = 1'b0;
  repeat (SYNC_EDGES) @(negedge tclk);
endtask

// ---------------------------------------------------------------------------
// Frame reader
// ---------------------------------------------------------------------------
// Waits for done, then takes frame bit k on the falling edge inside the
// k-th cycle after the rising edge on which done rose. Returns the cycles
// from the call to that edge, or -1 on a time-out, and leaves the slow
// count in slow_count.
task automatic read_frame(output logic [7:0][7:0] counts, output logic [2:0] best,
                          output int latency);
  logic [FRAME_BITS-1:0] frame;
  int                    cycles;
  int                    timeout;

  latency = -1;
  frame   = '0;
  cycles  = 0;
  timeout = ((sweep === 1'b1) ? 8 * DONE_TIMEOUT : DONE_TIMEOUT) + SLOW_TIMEOUT;
  while (cycles < timeout && done !== 1'b1) begin
    @(posedge tclk);
    #0.1;
    cycles++;
    if (done !== 1'b1)
      expect_true(sdo === 1'b0, "sdo low before done");
  end
  if (done !== 1'b1) begin
    expect_true(1'b0, "done never rose");
  end else begin
    latency = cycles;

    for (int k = 0; k < FRAME_BITS; k++) begin
      @(negedge tclk);
      expect_true(sdo === 1'b0 || sdo === 1'b1, "sdo known in frame");
      expect_true(done === 1'b1, "done held through frame");
      frame[FRAME_BITS - 1 - k] = sdo;
    end
    repeat (8) begin
      @(negedge tclk);
      expect_true(sdo === 1'b0, "sdo low after frame");
      expect_true(done === 1'b1, "done held after frame");
    end
  end

  for (int i = 0; i < 8; i++)
    counts[i] = frame[FRAME_BITS - 1 - 8*i -: 8];
  best       = frame[10:8];
  slow_count = frame[7:0];
endtask

// Expected frame for a single-code run
task automatic expect_single(input logic [7:0][7:0] counts, input logic [2:0] best,
                             input logic [2:0] tested, input logic [7:0] count,
                             input logic [2:0] best_expected);
  for (int i = 0; i < 8; i++)
    if (i == tested)
      expect_true(counts[i] == count,
                  $sformatf("count[%0d] is %0d, expected %0d", i, counts[i], count));
    else
      expect_true(counts[i] == 8'd255,
                  $sformatf("unmeasured count[%0d] is %0d, expected 255", i, counts[i]));
  expect_true(best == best_expected,
              $sformatf("best code is %0d, expected %0d", best, best_expected));
  expect_true(slow_count == 8'd255,
              $sformatf("slow count is %0d, expected 255 without the slow count", slow_count));
endtask
