// Carry counter against a plain count, with gaps, clears and an overflow.
`timescale 1ps/1ps

module carry_counter_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        clear = 1'b0;
  logic        increment = 1'b0;
  logic [9:0]  count;
  logic        overflow;
  int          expected = 0;
  int          errors = 0;
  int          checks = 0;

  always #250 clk = ~clk;

  carry_counter #(.WIDTH(10)) dut (
    .clk(clk), .rst_n(rst_n), .clear(clear), .increment(increment),
    .count(count), .overflow(overflow)
  );

  task automatic settle_and_check();
    @(negedge clk);
    increment = 1'b0;
    repeat (3) @(negedge clk);
    checks++;
    if (count != 10'(expected) || overflow != (expected > 1023)) begin
      errors++;
      $display("count %0d overflow %0b, expected %0d", count, overflow, expected);
    end
    $display("checked %0d %0d %0b", expected, count, overflow);
  endtask

  initial begin
    repeat (2) @(negedge clk);
    rst_n = 1'b1;

    // RUNS AND GAPS
    for (int run = 0; run < 6; run++) begin
      for (int cycle = 0; cycle < 37 + 61 * run; cycle++) begin
        @(negedge clk);
        increment = (cycle % 3 != 1);
        expected += increment;
      end
      settle_and_check();
    end

    // CLEAR OVER AN INCREMENT
    @(negedge clk);
    clear = 1'b1;
    increment = 1'b1;
    expected = 0;
    @(negedge clk);
    clear = 1'b0;
    increment = 1'b0;
    settle_and_check();

    // OVERFLOW
    for (int cycle = 0; cycle < 1030; cycle++) begin
      @(negedge clk);
      increment = 1'b1;
      expected++;
    end
    expected = 1030;
    settle_and_check();

    $display("RESULT %s checks %0d", (errors == 0) ? "PASS" : "FAIL", checks);
    $finish;
  end

endmodule
