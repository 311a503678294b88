// Word order: demux bits in their time order come out of rx_digital bit 0 first.
`timescale 1ps/1fs

module word_order_tb;

  localparam int BITS = 1024;
  localparam int WORDS_CHECKED = 48;

  // CLOCKS
  logic clk2g = 1'b0;
  logic clk500 = 1'b0;
  logic ref125 = 1'b0;
  logic rst_n = 1'b0;
  logic [1:0] divide = 2'd0;

  always #250 clk2g = ~clk2g;
  always #4000 ref125 = ~ref125;

  always @(posedge clk2g) begin
    divide <= divide + 2'd1;
    if (divide == 2'd0) clk500 <= #40 1'b1;
    if (divide == 2'd2) clk500 <= #40 1'b0;
  end

  // STREAMS
  logic data_bits [0:BITS-1];
  logic edge_bits [0:BITS-1];
  logic [31:0] lfsr = 32'h1234_5679;

  initial begin
    for (int n = 0; n < BITS; n++) begin
      lfsr = {lfsr[30:0], lfsr[31] ^ lfsr[21] ^ lfsr[1] ^ lfsr[0]};
      data_bits[n] = lfsr[0];
      edge_bits[n] = lfsr[7];
    end
  end

  // DEMUX OUTPUTS
  logic dm_d0_odd = 1'b0, dm_e90_odd = 1'b0, dm_d180_odd = 1'b0, dm_e270_odd = 1'b0;
  logic dm_d0_even = 1'b0, dm_e90_even = 1'b0, dm_d180_even = 1'b0, dm_e270_even = 1'b0;
  int cycle = 0;

  always @(posedge clk2g) begin
    if (4 * cycle + 3 < BITS) begin
      dm_d0_odd <= #30 data_bits[4 * cycle];
      dm_e90_odd <= #30 edge_bits[4 * cycle];
      dm_d180_odd <= #30 data_bits[4 * cycle + 1];
      dm_e270_odd <= #30 edge_bits[4 * cycle + 1];
      dm_d0_even <= #30 data_bits[4 * cycle + 2];
      dm_e90_even <= #30 edge_bits[4 * cycle + 2];
      dm_d180_even <= #30 data_bits[4 * cycle + 3];
      dm_e270_even <= #30 edge_bits[4 * cycle + 3];
    end
    cycle <= cycle + 1;
  end

  // DEVICE UNDER TEST
  logic [15:0] reg_rdata;
  logic [62:0] coarse;
  logic [62:0] fine;
  logic prop_en;
  logic [15:0] rx_data;
  logic [15:0] rx_edge;
  logic rx_valid;
  logic locked;

  rx_digital dut (
    .clk2g(clk2g), .clk500(clk500), .ref125(ref125), .rst_n(rst_n),
    .dm_d0_even(dm_d0_even), .dm_d0_odd(dm_d0_odd), .dm_e90_even(dm_e90_even),
    .dm_e90_odd(dm_e90_odd), .dm_d180_even(dm_d180_even), .dm_d180_odd(dm_d180_odd),
    .dm_e270_even(dm_e270_even), .dm_e270_odd(dm_e270_odd),
    .reg_addr(6'h01), .reg_wdata(16'd0), .reg_write(1'b0), .reg_rdata(reg_rdata),
    .coarse(coarse), .fine(fine), .prop_en(prop_en), .rx_data(rx_data), .rx_edge(rx_edge),
    .rx_valid(rx_valid), .locked(locked)
  );

  // COLLECT AND MATCH
  logic [15:0] words_data [0:WORDS_CHECKED-1];
  logic [15:0] words_edge [0:WORDS_CHECKED-1];
  int collected = 0;
  int valid_words = 0;
  int offset = -1;
  int errors;

  always @(negedge clk500) begin
    if (rx_valid === 1'b1) begin
      valid_words = valid_words + 1;
      if (valid_words > 4 && collected < WORDS_CHECKED) begin
        words_data[collected] = rx_data;
        words_edge[collected] = rx_edge;
        collected = collected + 1;
      end
    end
  end

  initial begin
    #3000 rst_n = 1'b1;
    wait (collected == WORDS_CHECKED);

    // The word boundary is free, so look for the one offset where every data bit matches.
    for (int start = 0; start + 16 * WORDS_CHECKED <= BITS && offset < 0; start++) begin
      errors = 0;
      for (int w = 0; w < WORDS_CHECKED; w++)
        for (int i = 0; i < 16; i++)
          if (words_data[w][i] !== data_bits[start + 16 * w + i]) errors = errors + 1;
      if (errors == 0) offset = start;
    end

    errors = 0;
    if (offset < 0) begin
      errors = 16 * WORDS_CHECKED;
    end else begin
      for (int w = 0; w < WORDS_CHECKED; w++)
        for (int i = 0; i < 16; i++)
          if (words_edge[w][i] !== edge_bits[offset + 16 * w + i]) errors = errors + 1;
    end
    $display("word_order offset = %0d edge_errors = %0d", offset, errors);
    $display("RESULT %s", (offset >= 0 && errors == 0) ? "PASS" : "FAIL");
    $finish;
  end

  initial begin
    #2000000 $display("RESULT FAIL timeout");
    $finish;
  end

endmodule
