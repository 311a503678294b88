// Registered thermometer decoder for a DCO bank code.
module thermometer #(
  parameter logic [5:0] RESET_CODE = 6'd0
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  code,
  output logic [62:0] units  // bit i high when code > i
);

  logic [62:0] decoded;

  always_comb begin
    for (int i = 0; i < 63; i++) decoded[i] = (code > 6'(i));
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      for (int i = 0; i < 63; i++) units[i] <= (RESET_CODE > 6'(i));
    end else begin
      units <= decoded;
    end
  end

endmodule
