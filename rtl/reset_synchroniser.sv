// Reset synchroniser: asserts at once, releases on the second clock edge.
module reset_synchroniser #(
  parameter bit FALLING = 1'b0  // clock on the falling edge
) (
  input  logic clk,
  input  logic rst_n,
  output logic rst_sync_n
);

  logic stage;

  generate
    if (FALLING) begin : g_falling
      always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
          stage <= 1'b0;
          rst_sync_n <= 1'b0;
        end else begin
          stage <= 1'b1;
          rst_sync_n <= stage;
        end
      end
    end else begin : g_rising
      always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
          stage <= 1'b0;
          rst_sync_n <= 1'b0;
        end else begin
          stage <= 1'b1;
          rst_sync_n <= stage;
        end
      end
    end
  endgenerate

endmodule
