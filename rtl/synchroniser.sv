// Two-flop synchroniser for one level crossing into a clock domain.
module synchroniser #(
  parameter bit FALLING = 1'b0,      // clock on the falling edge
  parameter bit RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic meta;

  generate
    if (FALLING) begin : g_falling
      always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
          meta <= RESET_VALUE;
          q <= RESET_VALUE;
        end else begin
          meta <= d;
          q <= meta;
        end
      end
    end else begin : g_rising
      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
          meta <= RESET_VALUE;
          q <= RESET_VALUE;
        end else begin
          meta <= d;
          q <= meta;
        end
      end
    end
  endgenerate

endmodule
