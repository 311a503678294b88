// Reset test: every output bit of rx_digital is known after reset.
`timescale 1ps/1fs

module reset_test;

  // CLOCKS
  logic clk2g = 1'b0;
  logic clk500 = 1'b0;
  logic ref125 = 1'b0;
  logic rst_n = 1'b0;
  logic [1:0] divide = 2'd0;

  always #250 clk2g = ~clk2g;
  always #4000 ref125 = ~ref125;

  always @(posedge clk2g) begin
    divide <= divide + 2'd1;
    if (divide == 2'd0) clk500 <= #40 1'b1;
    if (divide == 2'd2) clk500 <= #40 1'b0;
  end

  // INPUTS
  logic [7:0] demux = 8'h00;   // time order, dm_d0_odd first

  always @(posedge clk2g) demux <= #30 {demux[6:0], demux[7] ^ demux[5] ^ 1'b1};

  // DEVICE UNDER TEST
  localparam int ADDRESSES = 64;  // the whole 6-bit space, unused addresses included
  logic [5:0] reg_addr = 6'h01;
  logic [15:0] reg_rdata;
  logic [62:0] coarse;
  logic [62:0] fine;
  logic prop_en;
  logic [15:0] rx_data;
  logic [15:0] rx_edge;
  logic rx_valid;
  logic locked;

  rx_digital dut (
    .clk2g(clk2g), .clk500(clk500), .ref125(ref125), .rst_n(rst_n),
    .dm_d0_odd(demux[0]), .dm_e90_odd(demux[1]), .dm_d180_odd(demux[2]),
    .dm_e270_odd(demux[3]), .dm_d0_even(demux[4]), .dm_e90_even(demux[5]),
    .dm_d180_even(demux[6]), .dm_e270_even(demux[7]),
    .reg_addr(reg_addr), .reg_wdata(16'd0), .reg_write(1'b0), .reg_rdata(reg_rdata),
    .coarse(coarse), .fine(fine), .prop_en(prop_en), .rx_data(rx_data), .rx_edge(rx_edge),
    .rx_valid(rx_valid), .locked(locked)
  );

  // CHECK
  int unknown = 0;

  task automatic check_bits(input string name, input logic [62:0] value, input int width);
    for (int i = 0; i < width; i++) begin
      if (value[i] === 1'bx || value[i] === 1'bz) begin
        unknown = unknown + 1;
        if (width == 1) $display("unknown %s", name);
        else $display("unknown %s[%0d]", name, i);
      end
    end
  endtask

  initial begin
    #10000 rst_n = 1'b1;
    #200000;
    @(negedge clk500);
    check_bits("coarse", coarse, 63);
    check_bits("fine", fine, 63);
    check_bits("prop_en", {62'd0, prop_en}, 1);
    check_bits("rx_data", {47'd0, rx_data}, 16);
    check_bits("rx_edge", {47'd0, rx_edge}, 16);
    check_bits("rx_valid", {62'd0, rx_valid}, 1);
    check_bits("locked", {62'd0, locked}, 1);

    // reg_rdata is registered, so each address is read one clk500 cycle after it is set
    for (int address = 0; address < ADDRESSES; address++) begin
      reg_addr = address[5:0];
      @(negedge clk500);
      check_bits($sformatf("reg_rdata@0x%h", 8'(address)), {47'd0, reg_rdata}, 16);
    end
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
