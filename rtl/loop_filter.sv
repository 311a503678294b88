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
  logic [15:0] up;
  logic [15:0] dn;
  logic [4:0]  up_count;
  logic [4:0]  dn_count;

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

  assign up = (stream[15:0] ^ stream[16:1]) & (edges ^ stream[15:0]) & {15'h7fff, have_last};
  assign dn = (stream[15:0] ^ stream[16:1]) & (edges ^ stream[16:1]) & {15'h7fff, have_last};
  assign up_count = ones(up);
  assign dn_count = ones(dn);

  logic [4:0] ups;
  logic [4:0] dns;
  logic       counted;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      last_data <= 1'b0;
      last_edge <= 1'b0;
      have_last <= 1'b0;
      ups <= '0;
      dns <= '0;
      counted <= 1'b0;
    end else begin
      counted <= rx_valid;
      if (rx_valid) begin
        last_data <= rx_data[15];
        last_edge <= rx_edge[15];
        have_last <= 1'b1;
        ups <= up_count;
        dns <= dn_count;
      end
    end
  end

  // INTEGRATOR
  // An up means the clock is late, so the ring must run faster and the fine code goes down.
  logic signed [17:0] accumulator;
  logic signed [17:0] sum;
  logic signed [17:0] limit;
  logic signed [17:0] accumulator_next;
  logic               step_down;
  logic               step_up;
  logic [5:0]         base;

  assign limit = 18'sd1 <<< shift;

  always_comb begin
    sum = accumulator + $signed({13'd0, ups}) - $signed({13'd0, dns});
    accumulator_next = sum;
    step_down = 1'b0;
    step_up = 1'b0;
    if (sum >= limit) begin
      accumulator_next = sum - limit;
      step_down = 1'b1;
    end else if (sum <= -limit) begin
      accumulator_next = sum + limit;
      step_up = 1'b1;
    end
    if (!(enable && counted)) begin
      accumulator_next = enable ? accumulator : 18'sd0;
      step_down = 1'b0;
      step_up = 1'b0;
    end
  end

  assign base = load ? load_code : fine;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      accumulator <= '0;
      fine <= 6'd32;
    end else begin
      accumulator <= accumulator_next;
      if (step_down && base != 6'd0) fine <= base - 6'd1;
      else if (step_up && base != 6'd63) fine <= base + 6'd1;
      else fine <= base;
    end
  end

  // BALANCE WINDOW
  logic [12:0] window_ups;
  logic [12:0] window_dns;
  logic [12:0] ups_total;
  logic [12:0] dns_total;
  logic [12:0] difference;

  assign ups_total = window_ups + {8'd0, ups};
  assign dns_total = window_dns + {8'd0, dns};
  assign difference = (ups_total > dns_total) ? ups_total - dns_total : dns_total - ups_total;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_ups <= '0;
      window_dns <= '0;
      balance_valid <= 1'b0;
      balanced <= 1'b0;
    end else if (window_clear || !enable) begin
      window_ups <= '0;
      window_dns <= '0;
      balance_valid <= 1'b0;
      balanced <= 1'b0;
    end else if (counted) begin
      if ({1'b0, ups_total} + {1'b0, dns_total} >= 14'(BALANCE_DECISIONS)) begin
        balanced <= (difference <= 13'(BALANCE_LIMIT));
        balance_valid <= 1'b1;
        window_ups <= '0;
        window_dns <= '0;
      end else begin
        window_ups <= ups_total;
        window_dns <= dns_total;
      end
    end
  end

endmodule
