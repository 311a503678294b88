// Deserialiser: demux bits on the falling clk2g edge, a 16+16 word to clk500.
module deserialiser (
  input  logic        clk2g,
  input  logic        rst2g_n,     // released on the falling clk2g edge
  input  logic        clk500,
  input  logic        rst500_n,
  input  logic        dm_d0_odd,
  input  logic        dm_e90_odd,
  input  logic        dm_d180_odd,
  input  logic        dm_e270_odd,
  input  logic        dm_d0_even,
  input  logic        dm_e90_even,
  input  logic        dm_d180_even,
  input  logic        dm_e270_even,
  output logic [15:0] rx_data,
  output logic [15:0] rx_edge,
  output logic        rx_valid
);

  // CAPTURE
  // Each clk2g cycle carries four bits, so the newest nibble enters at the top and the
  // earliest bit of the word ends at bit 0.
  logic [15:0] data_shift;
  logic [15:0] edge_shift;

  always_ff @(negedge clk2g or negedge rst2g_n) begin
    if (!rst2g_n) begin
      data_shift <= '0;
      edge_shift <= '0;
    end else begin
      data_shift <= {dm_d180_even, dm_d0_even, dm_d180_odd, dm_d0_odd, data_shift[15:4]};
      edge_shift <= {dm_e270_even, dm_e90_even, dm_e270_odd, dm_e90_odd, edge_shift[15:4]};
    end
  end

  // WORD CLOCK PHASE
  // clk500 is sampled as a level on the falling clk2g edge, a quarter clk2g period away from
  // its own edges. Its sampled pattern repeats 1, 1, 0, 0, and the load is placed on the
  // falling edge just after clk500 rises, so the word stays still for 1.75 ns before clk500
  // takes it. This fixed phase is the crossing for the word bus. The load takes the nibble
  // arriving on that edge too, so a word is the four clk2g cycles that end just after clk500
  // rises.
  logic word_clock_seen;
  logic word_clock_late;
  logic load;

  synchroniser #(.FALLING(1'b1)) u_word_clock (
    .clk(clk2g), .rst_n(rst2g_n), .d(clk500), .q(word_clock_seen)
  );

  always_ff @(negedge clk2g or negedge rst2g_n) begin
    if (!rst2g_n) word_clock_late <= 1'b0;
    else word_clock_late <= word_clock_seen;
  end

  assign load = word_clock_late & ~word_clock_seen;

  // HOLD REGISTER
  logic [15:0] hold_data;
  logic [15:0] hold_edge;
  logic        hold_valid;

  always_ff @(negedge clk2g or negedge rst2g_n) begin
    if (!rst2g_n) begin
      hold_data <= '0;
      hold_edge <= '0;
      hold_valid <= 1'b0;
    end else if (load) begin
      hold_data <= {dm_d180_even, dm_d0_even, dm_d180_odd, dm_d0_odd, data_shift[15:4]};
      hold_edge <= {dm_e270_even, dm_e90_even, dm_e270_odd, dm_e90_odd, edge_shift[15:4]};
      hold_valid <= 1'b1;
    end
  end

  // WORD OUTPUT
  always_ff @(posedge clk500 or negedge rst500_n) begin
    if (!rst500_n) begin
      rx_data <= '0;
      rx_edge <= '0;
      rx_valid <= 1'b0;
    end else begin
      rx_data <= hold_data;
      rx_edge <= hold_edge;
      rx_valid <= hold_valid;
    end
  end

endmodule
