// Loop filter: ups lower the fine code, dns raise it, at the rate set by the shift.
`timescale 1ps/1ps

module loop_filter_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic [15:0] rx_data = 16'h5555;   // a transition between every pair of bits
  logic [15:0] rx_edge = 16'h0000;
  logic rx_valid = 1'b0;
  logic enable = 1'b0;
  logic [3:0] shift = 4'd6;
  logic load = 1'b0;
  logic [5:0] load_code = 6'd32;
  logic window_clear = 1'b0;
  logic [5:0] fine;
  logic balance_valid;
  logic balanced;

  always #1000 clk = ~clk;

  loop_filter dut (
    .clk(clk), .rst_n(rst_n), .rx_data(rx_data), .rx_edge(rx_edge), .rx_valid(rx_valid),
    .enable(enable), .shift(shift), .load(load), .load_code(load_code),
    .window_clear(window_clear), .fine(fine), .balance_valid(balance_valid),
    .balanced(balanced)
  );

  int failures = 0;

  // Edge samples equal to the next bit make every decision an up (clock late), equal to the
  // bit before every decision a dn.
  localparam logic [15:0] EDGES_UP = 16'hAAAA;
  localparam logic [15:0] EDGES_DN = 16'h5555;
  localparam logic [15:0] EDGES_MIXED = 16'h6666;  // up, dn, up, dn, ...

  task automatic run_words(input logic [15:0] edges, input int words, input int wanted,
                           input string label);
    @(negedge clk);
    load = 1'b1;
    load_code = 6'd32;
    enable = 1'b0;
    @(negedge clk);
    load = 1'b0;
    enable = 1'b1;
    rx_edge = edges;
    rx_valid = 1'b1;
    repeat (words) @(negedge clk);
    rx_valid = 1'b0;
    repeat (3) @(negedge clk);
    $display("%s: fine %0d after %0d words (want %0d, within one)", label, fine, words, wanted);
    if ($isunknown(fine) || int'(fine) > wanted + 1 || int'(fine) < wanted - 1)
      failures = failures + 1;
  endtask

  initial begin
    #3500 rst_n = 1'b1;

    // 16 net decisions a word against an overflow at 64: one code every four words. The
    // first word of a run is judged against the last bit of the run before, hence within one.
    run_words(EDGES_UP, 100, 7, "ups");
    run_words(EDGES_DN, 100, 57, "dns");
    run_words(EDGES_MIXED, 100, 32, "balanced");
    run_words(EDGES_UP, 200, 0, "ups to the end");

    // BALANCE WINDOW
    run_words(EDGES_MIXED, 300, 32, "balanced window");
    $display("balanced window: valid %b balanced %b", balance_valid, balanced);
    if (balance_valid !== 1'b1 || balanced !== 1'b1) failures = failures + 1;
    shift = 4'd12;
    run_words(EDGES_UP, 300, 31, "ups at shift 12");
    $display("ups window: valid %b balanced %b", balance_valid, balanced);
    if (balance_valid !== 1'b1 || balanced !== 1'b0) failures = failures + 1;

    $display("loop_filter failures = %0d", failures);
    $display("RESULT %s", failures == 0 ? "PASS" : "FAIL");
    $finish;
  end

endmodule
