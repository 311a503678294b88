// Sequential unsigned divider, one quotient bit a cycle.
module divider (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] dividend,
  input  logic [15:0] divisor,   // steady from the start until done
  output logic        busy,
  output logic        done,      // one cycle
  output logic [15:0] quotient   // valid from done until the next start, all ones for a zero divisor
);

  logic [15:0] remainder;
  logic [15:0] shifted;      // dividend out at the top, quotient in at the bottom
  logic [4:0]  bits_left;
  logic [16:0] trial;
  logic        fits;

  assign trial = {remainder, shifted[15]};
  assign fits = (trial >= {1'b0, divisor});
  assign quotient = shifted;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      busy <= 1'b0;
      done <= 1'b0;
    end else begin
      done <= 1'b0;
      if (!busy) begin
        if (start) busy <= 1'b1;
      end else if (bits_left == 5'd1) begin
        busy <= 1'b0;
        done <= 1'b1;
      end
    end
  end

  // The data registers are loaded at the start, so they have no reset.
  always_ff @(posedge clk) begin
    if (!busy) begin
      if (start) begin
        remainder <= '0;
        shifted <= dividend;
        bits_left <= 5'd16;
      end
    end else begin
      remainder <= fits ? 16'(trial - {1'b0, divisor}) : trial[15:0];
      shifted <= {shifted[14:0], fits};
      bits_left <= bits_left - 5'd1;
    end
  end

endmodule
