// Test wrapper that clocks rx_digital and feeds it demux words from cocotb.
`timescale 1ps/1fs

module harness;

  // SETTINGS FROM PYTHON
  real clk2g_half_ps = 250.0;
  real ref_half_ps = 4000.0;
  real ref_shift_ps = 0.0;  // one-shot delay of the next reference edge
  reg ref_enable = 1'b1;
  reg rst_n = 1'b0;
  reg [31:0] word_next = 32'd0;  // [15:0] data, [31:16] edge, bit 0 first

  // CLOCKS
  reg clk2g = 1'b0;
  reg clk500 = 1'b0;
  reg ref_run = 1'b0;
  reg [1:0] clk2g_count = 2'd0;
  wire ref125 = ref_run & ref_enable;

  always begin
    #(clk2g_half_ps) clk2g = ~clk2g;
  end

  always @(posedge clk2g) begin
    clk2g_count <= clk2g_count + 2'd1;
    if (clk2g_count == 2'd0) clk500 <= #40 1'b1;
    if (clk2g_count == 2'd2) clk500 <= #40 1'b0;
  end

  // A shift is taken once, at the next rising edge, so the reference keeps its period after it.
  real ref_wait;
  always begin
    ref_wait = ref_half_ps;
    if (ref_run == 1'b0) begin
      ref_wait = ref_wait + ref_shift_ps;
      ref_shift_ps = 0.0;
    end
    #(ref_wait) ref_run = ~ref_run;
  end

  // HELD PATTERN
  // While hold is high the words come from pattern[] in a loop, with no Python a word. The case
  // loads one word of the lane's own data with its edge samples balanced round the word (as many
  // ups as dns), so the integral path and the codes stand still, and the clock period set by
  // Python stays the DCO's frequency at those codes. LOCKED needs no particular data, so only
  // the sequencer's timers and the frequency counter are exercised. A code change or a drop of
  // locked in the hold is counted, and the case fails on it.
  localparam PATTERN_WORDS = 256;
  reg hold = 1'b0;
  reg [31:0] pattern [0:PATTERN_WORDS-1];
  integer pattern_length = 1;
  integer pattern_index = 0;
  integer hold_code_changes = 0;
  integer hold_lock_drops = 0;

  // DEMUX OUTPUTS
  // Python writes word_next at the falling edge of clk500. It is taken at the first clk2g edge of
  // the next word, interleaved in time order (data, edge, data, edge) and sent a byte a clk2g
  // cycle, dm_d0_odd first.
  wire [31:0] next_lanes;
  wire [31:0] held_lanes;
  wire [31:0] held_word = pattern[pattern_index];
  genvar bit_index;
  for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1) begin : order
    assign next_lanes[2*bit_index] = word_next[bit_index];
    assign next_lanes[2*bit_index + 1] = word_next[16 + bit_index];
    assign held_lanes[2*bit_index] = held_word[bit_index];
    assign held_lanes[2*bit_index + 1] = held_word[16 + bit_index];
  end

  reg [31:0] lanes = 32'd0;
  reg [7:0] demux = 8'd0;

  always @(posedge clk2g) begin
    if (clk2g_count == 2'd1) begin
      if (hold) begin
        lanes = held_lanes;
        pattern_index = pattern_index + 1 == pattern_length ? 0 : pattern_index + 1;
      end else begin
        lanes = next_lanes;
      end
    end
    demux <= #30 lanes[7:0];
    lanes = lanes >> 8;
  end

  wire dm_d0_odd = demux[0];
  wire dm_e90_odd = demux[1];
  wire dm_d180_odd = demux[2];
  wire dm_e270_odd = demux[3];
  wire dm_d0_even = demux[4];
  wire dm_e90_even = demux[5];
  wire dm_d180_even = demux[6];
  wire dm_e270_even = demux[7];

  // REGISTER BUS
  // Python drives the bus at the falling edge of clk500, half a cycle from the edge that takes it.
  reg [5:0] reg_addr = 6'h01;
  reg [15:0] reg_wdata = 16'd0;
  reg reg_write = 1'b0;
  wire [15:0] reg_rdata;

  // DEVICE UNDER TEST
  wire [62:0] coarse;
  wire [62:0] fine;
  wire prop_en;
  wire [15:0] rx_data;
  wire [15:0] rx_edge;
  wire rx_valid;
  wire locked;

  rx_digital dut (
    .clk2g(clk2g),
    .clk500(clk500),
    .ref125(ref125),
    .rst_n(rst_n),
    .dm_d0_even(dm_d0_even),
    .dm_d0_odd(dm_d0_odd),
    .dm_e90_even(dm_e90_even),
    .dm_e90_odd(dm_e90_odd),
    .dm_d180_even(dm_d180_even),
    .dm_d180_odd(dm_d180_odd),
    .dm_e270_even(dm_e270_even),
    .dm_e270_odd(dm_e270_odd),
    .reg_addr(reg_addr),
    .reg_wdata(reg_wdata),
    .reg_write(reg_write),
    .reg_rdata(reg_rdata),
    .coarse(coarse),
    .fine(fine),
    .prop_en(prop_en),
    .rx_data(rx_data),
    .rx_edge(rx_edge),
    .rx_valid(rx_valid),
    .locked(locked)
  );

  // HOLD MONITOR
  always @(coarse or fine) if (hold) hold_code_changes = hold_code_changes + 1;
  always @(negedge locked) if (hold) hold_lock_drops = hold_lock_drops + 1;

  // IDLE STRETCH
  // Python sets idle_words and waits for wake, which toggles when the count runs out or when
  // a code, prop_en or locked moves, so training on the counter alone needs no Python a word.
  integer idle_words = 0;
  reg wake = 1'b0;

  always @(negedge clk500) begin
    if (idle_words > 0) begin
      idle_words = idle_words - 1;
      if (idle_words == 0) wake = ~wake;
    end
  end

  always @(coarse or fine or prop_en or locked) begin
    if (idle_words > 0) begin
      idle_words = 0;
      wake = ~wake;
    end
  end

  // ACTIVITY DUMP
  // The flow's power estimate reads the logic's activity from this file. Dumping starts when
  // Python raises dump_on and runs to the end of the simulation.
  reg dump_on = 1'b0;
  always @(posedge dump_on) begin
    $dumpfile("activity.vcd");
    $dumpvars(0, dut);
  end

  // OBSERVED OUTPUTS
  // One vector, so that Python reads the outputs with one access a word.
  wire [176:0] observe = {rx_edge, rx_data, reg_rdata, rx_valid, locked, prop_en, fine, coarse};

endmodule
