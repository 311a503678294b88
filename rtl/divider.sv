// Sequential unsigned divider, one quotient bit a cycle.
module divider (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] dividend,
  input  logic [15:0] divisor,
  output logic        busy,
  output logic        done,      // one cycle, quotient valid
  output logic [15:0] quotient   // all ones for a zero divisor
);

  logic [15:0] remainder;
  logic [15:0] shifted;      // dividend out at the top, quotient in at the bottom
  logic [15:0] held_divisor;
  logic [4:0]  bits_left;
  logic [16:0] trial;
  logic        fits;
  logic [15:0] shifted_next;

  assign trial = {remainder, shifted[15]};
  assign fits = (trial >= {1'b0, held_divisor});
  assign shifted_next = {shifted[14:0], fits};

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      remainder <= '0;
      shifted <= '0;
      held_divisor <= '0;
      bits_left <= '0;
      busy <= 1'b0;
      done <= 1'b0;
      quotient <= '0;
    end else begin
      done <= 1'b0;
      if (!busy) begin
        if (start) begin
          remainder <= '0;
          shifted <= dividend;
          held_divisor <= divisor;
          bits_left <= 5'd16;
          busy <= 1'b1;
        end
      end else begin
        remainder <= fits ? 16'(trial - {1'b0, held_divisor}) : trial[15:0];
        shifted <= shifted_next;
        bits_left <= bits_left - 5'd1;
        if (bits_left == 5'd1) begin
          busy <= 1'b0;
          done <= 1'b1;
          quotient <= shifted_next;
        end
      end
    end
  end

endmodule
