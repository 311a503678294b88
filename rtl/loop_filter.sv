// Loop filter: integral path from the word's phase decisions to the fine code.
module loop_filter #(
  parameter int BALANCE_DECISIONS = 4096,
  parameter int BALANCE_LIMIT = 1024      // largest |ups - dns| over a window still balanced
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [15:0] rx_data,
  input  logic [15:0] rx_edge,
  input  logic        rx_valid,
  input  logic        enable,        // integral path on
  input  logic [3:0]  shift,         // overflow at 2^shift net decisions
  input  logic        load,
  input  logic [5:0]  load_code,
  input  logic        window_clear,
  output logic [5:0]  fine,
  output logic        balance_valid, // a whole window since the clear
  output logic        balanced
);

  // PHASE DECISIONS
  // The last decision of a word needs the next word's first bit, so each word is judged
  // together with the last data and edge bit of the word before it.
  logic        last_data;
  logic        last_edge;
  logic        have_last;
  logic [16:0] stream;
  logic [15:0] edges;
  logic [15:0] decided;          // a transition between two bits
  logic [15:0] up;
  logic [4:0]  up_count;
  logic [4:0]  decided_count;

  assign stream = {rx_data, last_data};
  assign edges = {rx_edge[14:0], last_edge};

  // Vector expressions and a counting function, because a loop that writes and reads up and
  // dn inside one always_comb wakes itself once a bit in event-driven simulation.
  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [4:0] total;
    total = '0;
    for (int i = 0; i < 16; i++) total = total + {4'd0, bits[i]};
    return total;
  endfunction

  // Every transition is exactly one up or one dn, so the word keeps its up count and its
  // net count (ups - dns) rather than two counts.
  assign decided = (stream[15:0] ^ stream[16:1]) & {15'h7fff, have_last};
  assign up = decided & (edges ^ stream[15:0]);
  assign up_count = ones(up);
  assign decided_count = ones(decided);

  logic signed [5:0] net;        // ups - dns
  logic [4:0]        decisions;  // ups + dns
  logic              counted;

  // The word registers are read only while counted is set, so they have no reset.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      have_last <= 1'b0;
      counted <= 1'b0;
    end else begin
      counted <= rx_valid;
      if (rx_valid) have_last <= 1'b1;
    end
  end

  always_ff @(posedge clk) begin
    if (rx_valid) begin
      last_data <= rx_data[15];
      last_edge <= rx_edge[15];
      net <= $signed({up_count, 1'b0}) - $signed({1'b0, decided_count});
      decisions <= decided_count;
    end
  end

  // INTEGRATOR
  // An up means the clock is late, so the ring must run faster and the fine code goes down.
  // The limit is a power of two, so it is compared by masks and added or taken off by one
  // adder.
  logic signed [17:0] accumulator;
  logic signed [17:0] sum;
  logic [17:0]        limit;
  logic [17:0]        at_or_above_limit;  // bits shift and up
  logic [16:0]        magnitude;          // ~sum, for a negative sum
  logic               over;               // sum >= limit
  logic               under;              // sum <= -limit
  logic [17:0]        overflow;           // -limit, limit or 0
  logic signed [17:0] accumulator_next;
  logic               step_down;
  logic               step_up;
  logic [5:0]         base;

  assign limit = 18'd1 << shift;
  assign at_or_above_limit = ~(limit - 18'd1);
  assign sum = accumulator + 18'(net);
  assign magnitude = ~sum[16:0];
  assign over = !sum[17] && (sum[16:0] & at_or_above_limit[16:0]) != '0;
  assign under = sum[17] && ((magnitude & at_or_above_limit[16:0]) != '0
                             || (magnitude | at_or_above_limit[16:0]) == '1);
  assign step_down = enable && counted && over;
  assign step_up = enable && counted && under;

  always_comb begin
    if (over) overflow = at_or_above_limit;
    else if (under) overflow = limit;
    else overflow = '0;
    if (!enable) accumulator_next = 18'sd0;
    else if (!counted) accumulator_next = accumulator;
    else accumulator_next = sum + $signed(overflow);
  end

  assign base = load ? load_code : fine;

  // The accumulator and the window clear on every cycle without enable, which is low from
  // reset until TRACK, so they have no reset of their own.
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      fine <= 6'd32;
    end else begin
      if (step_down && base != 6'd0) fine <= base - 6'd1;
      else if (step_up && base != 6'd63) fine <= base + 6'd1;
      else fine <= base;
    end
  end

  always_ff @(posedge clk) accumulator <= accumulator_next;

  // BALANCE WINDOW
  // BALANCE_DECISIONS is 2^12, so the window is full when the total carries into bit 12. It
  // holds fewer decisions than that, so its net count fits in 13 bits.
  logic [11:0]        window_decisions;
  logic signed [12:0] window_net;
  logic [12:0]        decisions_total;
  logic signed [13:0] net_total;

  assign decisions_total = {1'b0, window_decisions} + {8'd0, decisions};
  assign net_total = 14'(window_net) + 14'(net);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      balance_valid <= 1'b0;
      balanced <= 1'b0;
    end else if (window_clear || !enable) begin
      balance_valid <= 1'b0;
      balanced <= 1'b0;
    end else if (counted && decisions_total[12]) begin
      balanced <= (net_total <= 14'(BALANCE_LIMIT)) && (net_total >= -14'(BALANCE_LIMIT));
      balance_valid <= 1'b1;
    end
  end

  always_ff @(posedge clk) begin
    if (window_clear || !enable || (counted && decisions_total[12])) begin
      window_decisions <= '0;
      window_net <= '0;
    end else if (counted) begin
      window_decisions <= decisions_total[11:0];
      window_net <= net_total[12:0];
    end
  end

endmodule
