// PRBS checker: sync, exact count of planted errors, clear and loss of sync.
`timescale 1ps/1ps

module prbs_checker_tb;

  localparam int WORDS = 200;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [15:0] data = '0;
  logic valid = 1'b0;
  logic select = 1'b0;
  logic clear = 1'b0;
  logic sync;
  logic [15:0] errors;

  always #1000 clk = ~clk;

  prbs_checker dut (
    .clk(clk), .rst_n(rst_n), .data(data), .valid(valid), .select(select), .clear(clear),
    .sync(sync), .errors(errors)
  );

  // REFERENCE STREAMS (written by the test from orx8.prbs, bit 0 first)
  logic [15:0] prbs7_words [0:WORDS-1];
  logic [15:0] prbs31_words [0:WORDS-1];

  int failures = 0;

  task automatic send(input logic [15:0] word);
    @(negedge clk);
    data = word;
    valid = 1'b1;
  endtask

  task automatic expect_state(input string label, input logic sync_wanted, input int count);
    @(negedge clk);
    valid = 1'b0;
    @(negedge clk);
    $display("%s: sync %b errors %0d (want %b %0d)", label, sync, errors, sync_wanted, count);
    if (sync !== sync_wanted || errors !== count[15:0]) failures = failures + 1;
  endtask

  // Planted errors: flip the listed bits of a word.
  function automatic logic [15:0] planted(input int word, input logic is_prbs31);
    logic [15:0] flips;
    flips = '0;
    if (!is_prbs31) begin
      if (word == 20) flips = 16'h0008;
      if (word == 31) flips = 16'h8001;
      if (word == 47) flips = 16'h0100;
      if (word == 60) flips = 16'h00E0;
    end else begin
      if (word == 15) flips = 16'h0001;
      if (word == 16) flips = 16'h8000;
      if (word == 50) flips = 16'h0204;
      if (word == 80) flips = 16'h1000;
    end
    return flips;
  endfunction

  initial begin
    $readmemh("prbs7.hex", prbs7_words);
    $readmemh("prbs31.hex", prbs31_words);
    #3500 rst_n = 1'b1;

    // PRBS7
    select = 1'b0;
    for (int w = 0; w < 12; w++) send(prbs7_words[w]);
    expect_state("prbs7 clean", 1'b1, 0);
    for (int w = 12; w < 100; w++) send(prbs7_words[w] ^ planted(w, 1'b0));
    expect_state("prbs7 seven planted", 1'b1, 7);

    // CLEAR
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    expect_state("prbs7 cleared", 1'b0, 0);
    for (int w = 100; w < 112; w++) send(prbs7_words[w]);
    expect_state("prbs7 resync", 1'b1, 0);

    // PRBS31
    @(negedge clk);
    clear = 1'b1;
    select = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    for (int w = 0; w < 12; w++) send(prbs31_words[w]);
    expect_state("prbs31 clean", 1'b1, 0);
    for (int w = 12; w < WORDS; w++) send(prbs31_words[w] ^ planted(w, 1'b1));
    expect_state("prbs31 five planted", 1'b1, 5);

    // PAYLOAD THAT IS NOT PRBS
    for (int w = 0; w < 8; w++) send(16'hC3A5 ^ 16'(w * 16'h1F3B));
    @(negedge clk);
    valid = 1'b0;
    $display("other payload: sync %b", sync);
    if (sync !== 1'b0) failures = failures + 1;

    // ALL ZEROS NEVER SYNC
    @(negedge clk);
    clear = 1'b1;
    @(negedge clk);
    clear = 1'b0;
    for (int w = 0; w < 16; w++) send(16'h0000);
    expect_state("zeros", 1'b0, 0);

    $display("prbs_checker failures = %0d", failures);
    $display("RESULT %s", failures == 0 ? "PASS" : "FAIL");
    $finish;
  end

endmodule
