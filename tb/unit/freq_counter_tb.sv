// Frequency counter readings over 16 reference phases at a fixed clk2g period.
`timescale 1ps/1fs

module freq_counter_tb;

  localparam real CLK2G_PS = 490.0;     // DCO at 4.08 GHz, a ratio that is not whole
  localparam real REF_PS = 8000.0;
  localparam real PHASE_STEP_PS = CLK2G_PS * 17.0 / 16.0;

  // CLOCKS
  logic clk2g = 1'b0;
  logic clk500 = 1'b0;
  logic ref125 = 1'b0;
  logic ref_enable = 1'b1;
  logic rst_n = 1'b0;
  logic [1:0] divide = 2'd0;
  real stretch_ps = 0.0;

  always #(CLK2G_PS / 2.0) clk2g = ~clk2g;

  always @(posedge clk2g) begin
    divide <= divide + 2'd1;
    if (divide == 2'd0) clk500 <= #40 1'b1;
    if (divide == 2'd2) clk500 <= #40 1'b0;
  end

  initial begin
    #1234.5;
    forever begin
      ref125 = ref_enable;
      #(REF_PS / 2.0) ref125 = 1'b0;
      #(REF_PS / 2.0);
      if (stretch_ps != 0.0) begin
        #(stretch_ps);
        stretch_ps = 0.0;
      end
    end
  end

  // DEVICE UNDER TEST
  logic start = 1'b0;
  logic long_window = 1'b0;
  logic abort = 1'b0;
  logic ready;
  logic done;
  logic [15:0] count;
  logic ref_present;

  freq_counter dut (
    .clk2g(clk2g), .rst2g_n(rst_n), .clk500(clk500), .rst500_n(rst_n), .ref125(ref125),
    .start(start), .long_window(long_window), .abort(abort), .ready(ready), .done(done),
    .count(count), .ref_present(ref_present)
  );

  // MEASUREMENT
  task automatic measure(input logic long_k, output int value);
    @(negedge clk500);
    while (!ready) @(negedge clk500);
    start = 1'b1;
    long_window = long_k;
    @(negedge clk500);
    start = 1'b0;
    while (!done) @(negedge clk500);
    value = count;
  endtask

  int failures = 0;
  int reading;
  real expected;

  initial begin
    #3000 rst_n = 1'b1;
    for (int phase = 0; phase < 16; phase++) begin
      stretch_ps = PHASE_STEP_PS;
      wait (stretch_ps == 0.0);
      for (int long_k = 0; long_k < 2; long_k++) begin
        measure(long_k[0], reading);
        expected = (long_k ? 256.0 : 32.0) * REF_PS / CLK2G_PS;
        if (reading - expected >= 1.0 || expected - reading >= 1.0) failures = failures + 1;
        $display("phase %0d k %0d reading %0d expected %.3f", phase, long_k ? 8 : 5, reading,
                 expected);
      end
    end

    // MISSING REFERENCE
    if (ref_present !== 1'b1) failures = failures + 1;
    ref_enable = 1'b0;
    #1500000;
    $display("ref_present after 1.5 us without edges = %b", ref_present);
    if (ref_present !== 1'b0) failures = failures + 1;
    ref_enable = 1'b1;
    #100000;
    if (ref_present !== 1'b1) failures = failures + 1;
    measure(1'b1, reading);
    if (reading - 256.0 * REF_PS / CLK2G_PS >= 1.0 || 256.0 * REF_PS / CLK2G_PS - reading >= 1.0)
      failures = failures + 1;

    $display("freq_counter failures = %0d", failures);
    $display("RESULT %s", failures == 0 ? "PASS" : "FAIL");
    $finish;
  end

  initial begin
    #100000000 $display("RESULT FAIL timeout");
    $finish;
  end

endmodule
