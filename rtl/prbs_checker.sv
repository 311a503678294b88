// PRBS7 and PRBS31 checker, self-synchronising, with an exact error count.
module prbs_checker #(
  parameter int SYNC_WORDS = 4,   // clean words in a row to take sync
  parameter int LOSS_WORDS = 4    // words with errors in a row to drop it
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] data,       // bit 0 first
  input  logic        valid,
  input  logic        select,     // 0 PRBS7 (x^7 + x^6 + 1), 1 PRBS31 (x^31 + x^28 + 1)
  input  logic        clear,
  output logic        sync,
  output logic [15:0] errors      // saturating
);

  // PREDICTION
  // stream holds the 31 bits before the word (oldest at 0) and the word's 16 after them. Out
  // of sync the word's bits are the received ones; in sync the prediction runs free, so a
  // wrong bit is counted once only.
  logic [30:0] history;      // history[j] is the bit j + 1 places before the word
  logic [46:0] stream;
  logic [15:0] expected;
  logic [30:0] history_next;
  logic        seeded;       // the history is a legal, non-zero state
  logic [4:0]  mismatches;

  genvar bit_index;
  generate
    for (bit_index = 0; bit_index < 31; bit_index++) begin : g_history
      assign stream[30 - bit_index] = history[bit_index];
      assign history_next[bit_index] = stream[46 - bit_index];
    end
    for (bit_index = 0; bit_index < 16; bit_index++) begin : g_word
      assign expected[bit_index] = select ? (stream[bit_index] ^ stream[bit_index + 3])
                                          : (stream[bit_index + 24] ^ stream[bit_index + 25]);
      assign stream[31 + bit_index] = sync ? expected[bit_index] : data[bit_index];
    end
  endgenerate

  assign seeded = select ? (history != 31'd0) : (history[6:0] != 7'd0);

  always_comb begin
    mismatches = '0;
    for (int i = 0; i < 16; i++) mismatches = mismatches + {4'd0, expected[i] ^ data[i]};
  end

  // SYNC AND COUNT
  logic [2:0]  clean_words;
  logic [2:0]  bad_words;
  logic        select_last;
  logic [4:0]  counted;      // the last word's mismatches, added one cycle later
  logic [16:0] errors_sum;

  assign errors_sum = {1'b0, errors} + {12'd0, counted};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      history <= '0;
      sync <= 1'b0;
      clean_words <= '0;
      bad_words <= '0;
      select_last <= 1'b0;
      counted <= '0;
      errors <= '0;
    end else begin
      select_last <= select;
      counted <= '0;
      errors <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
      if (clear || select != select_last) begin
        sync <= 1'b0;
        clean_words <= '0;
        bad_words <= '0;
        if (clear) errors <= '0;
      end else if (valid) begin
        history <= history_next;
        if (!sync) begin
          if (mismatches == 5'd0 && seeded) begin
            if (clean_words == 3'(SYNC_WORDS - 1)) begin
              sync <= 1'b1;
              bad_words <= '0;
            end else begin
              clean_words <= clean_words + 3'd1;
            end
          end else begin
            clean_words <= '0;
          end
        end else begin
          counted <= mismatches;
          if (mismatches == 5'd0) begin
            bad_words <= '0;
          end else if (bad_words == 3'(LOSS_WORDS - 1)) begin
            sync <= 1'b0;
            clean_words <= '0;
          end else begin
            bad_words <= bad_words + 3'd1;
          end
        end
      end
    end
  end

endmodule
