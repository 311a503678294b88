// Counter in short segments, each carrying into the next a cycle later, for counts at 2 GHz.
module carry_counter #(
  parameter int WIDTH = 16,
  parameter int SEGMENT = 4,
  parameter bit RESET = 1'b1     // 0 when the clear always comes before a read
) (
  input  logic             clk,
  input  logic             rst_n,
  input  logic             clear,      // to zero, over an increment
  input  logic             increment,
  output logic [WIDTH-1:0] count,      // exact SEGMENTS cycles after the last increment
  output logic             overflow    // the count has passed its top since the clear
);

  localparam int SEGMENTS = (WIDTH + SEGMENT - 1) / SEGMENT;

  logic [SEGMENTS:0] carry;  // carry[k] adds one to segment k on this cycle

  assign carry[0] = increment;

  genvar k;
  generate
    for (k = 0; k < SEGMENTS; k++) begin : g_segment
      localparam int LOW = k * SEGMENT;
      localparam int SIZE = (WIDTH - LOW < SEGMENT) ? WIDTH - LOW : SEGMENT;

      logic [SIZE-1:0] value;
      logic            carry_out;

      if (RESET) begin : g_reset
        always_ff @(posedge clk or negedge rst_n) begin
          if (!rst_n) begin
            value <= '0;
            carry_out <= 1'b0;
          end else if (clear) begin
            value <= '0;
            carry_out <= 1'b0;
          end else begin
            carry_out <= carry[k] & (&value);
            if (carry[k]) value <= value + 1'b1;
          end
        end
      end else begin : g_no_reset
        always_ff @(posedge clk) begin
          if (clear) begin
            value <= '0;
            carry_out <= 1'b0;
          end else begin
            carry_out <= carry[k] & (&value);
            if (carry[k]) value <= value + 1'b1;
          end
        end
      end

      assign count[LOW +: SIZE] = value;
      assign carry[k + 1] = carry_out;
    end
  endgenerate

  generate
    if (RESET) begin : g_overflow_reset
      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) overflow <= 1'b0;
        else if (clear) overflow <= 1'b0;
        else if (carry[SEGMENTS]) overflow <= 1'b1;
      end
    end else begin : g_overflow
      always_ff @(posedge clk) begin
        if (clear) overflow <= 1'b0;
        else if (carry[SEGMENTS]) overflow <= 1'b1;
      end
    end
  endgenerate

endmodule
