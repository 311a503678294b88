// Training on an ideal DCO law: lock, failures, restarts, re-centre and retry count.
`timescale 1ps/1fs

module training_tb;

  // DCO LAW
  // The period grows linearly with the units switched on: 5.6 GHz with none, 3.2 GHz with
  // every coarse unit, and 63 fine units worth 2.5 coarse units. It runs at exactly 4 GHz at
  // coarse 32, fine 30.
  localparam real COARSE_UNIT = 0.0119;
  localparam real FINE_UNIT = COARSE_UNIT * 2.5 / 63.0;
  localparam real BASE_PS = 250.0 / (1.0 + 32.0 * COARSE_UNIT + 30.0 * FINE_UNIT);
  localparam real RATIO_EXPECTED = 16.0 * COARSE_UNIT / FINE_UNIT;

  // CLOCKS
  logic clk2g = 1'b0;
  logic clk500 = 1'b0;
  logic ref125 = 1'b0;
  logic ref_enable = 1'b1;
  logic rst_n = 1'b0;
  logic [1:0] divide = 2'd0;
  logic [62:0] coarse;
  logic [62:0] fine;
  real dco_ps;

  always begin
    dco_ps = BASE_PS * (1.0 + COARSE_UNIT * $countones(coarse) + FINE_UNIT * $countones(fine));
    #(dco_ps) clk2g = ~clk2g;   // clk2g is DCO/2, so a half period is one DCO period
  end

  always @(posedge clk2g) begin
    divide <= divide + 2'd1;
    if (divide == 2'd0) clk500 <= #40 1'b1;
    if (divide == 2'd2) clk500 <= #40 1'b0;
  end

  always #4000 ref125 = ~ref125 & ref_enable;

  // DEMUX OUTPUTS
  // Data 0101 with edge samples giving up, up, dn, dn in every clk2g cycle: balanced, so the
  // integral path stands still. all_ups makes every decision an up.
  logic all_ups = 1'b0;
  wire dm_d0_odd = 1'b0;
  wire dm_e90_odd = 1'b1;
  wire dm_d180_odd = 1'b1;
  wire dm_e270_odd = 1'b0;
  wire dm_d0_even = 1'b0;
  wire dm_e90_even = all_ups ? 1'b1 : 1'b0;
  wire dm_d180_even = 1'b1;
  wire dm_e270_even = all_ups ? 1'b0 : 1'b1;

  // DEVICE UNDER TEST
  logic [5:0] reg_addr = 6'h01;
  logic [15:0] reg_wdata = 16'd0;
  logic reg_write = 1'b0;
  logic [15:0] reg_rdata;
  logic prop_en;
  logic [15:0] rx_data;
  logic [15:0] rx_edge;
  logic rx_valid;
  logic locked;

  rx_digital dut (
    .clk2g(clk2g), .clk500(clk500), .ref125(ref125), .rst_n(rst_n),
    .dm_d0_even(dm_d0_even), .dm_d0_odd(dm_d0_odd), .dm_e90_even(dm_e90_even),
    .dm_e90_odd(dm_e90_odd), .dm_d180_even(dm_d180_even), .dm_d180_odd(dm_d180_odd),
    .dm_e270_even(dm_e270_even), .dm_e270_odd(dm_e270_odd),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .coarse(coarse), .fine(fine), .prop_en(prop_en), .rx_data(rx_data), .rx_edge(rx_edge),
    .rx_valid(rx_valid), .locked(locked)
  );

  // The retry count clears after 10 us of LOCKED here instead of 1 ms, to keep the run short.
  defparam dut.u_train_sequencer.HOLD_CYCLES = 5000;

  // REGISTER BUS
  task automatic read_register(input logic [5:0] address, output logic [15:0] value);
    @(negedge clk500);
    reg_addr = address;
    @(negedge clk500);
    value = reg_rdata;
  endtask

  task automatic write_register(input logic [5:0] address, input logic [15:0] value);
    @(negedge clk500);
    reg_addr = address;
    reg_wdata = value;
    reg_write = 1'b1;
    @(negedge clk500);
    reg_write = 1'b0;
  endtask

  int failures = 0;
  logic [15:0] status;
  logic [15:0] value;
  realtime started;

  task automatic check(input bit condition, input string label);
    $display("%s %s", condition ? "ok  " : "FAIL", label);
    if (!condition) failures = failures + 1;
  endtask

  task automatic wait_state(input logic [2:0] wanted, input real limit_us, output real took_us);
    started = $realtime;
    status = 16'hFFFF;
    while (status[2:0] !== wanted && ($realtime - started) < limit_us * 1.0e6)
      read_register(6'h01, status);
    took_us = ($realtime - started) / 1.0e6;
  endtask

  real took_us;

  initial begin
    #5000 rst_n = 1'b1;

    // LOCK FROM RESET
    wait_state(3'd3, 50.0, took_us);
    $display("locked after %.1f us", took_us);
    check(status[2:0] == 3'd3 && locked === 1'b1 && prop_en === 1'b1, "lock within 50 us");
    read_register(6'h03, value);
    check(value >= 8 && value <= 55, $sformatf("fine %0d inside the guard band", value));
    read_register(6'h02, value);
    check(value >= 31 && value <= 33, $sformatf("coarse %0d next to 32", value));
    read_register(6'h04, value);
    check(value >= 4094 && value <= 4098, $sformatf("count %0d", value));
    read_register(6'h07, value);
    check(value > 0.9 * RATIO_EXPECTED && value < 1.1 * RATIO_EXPECTED,
          $sformatf("ratio %0d against %.0f", value, RATIO_EXPECTED));

    // MISSING REFERENCE
    ref_enable = 1'b0;
    wait_state(3'd4, 5.0, took_us);
    $display("reference lost: CAL_FAIL after %.2f us", took_us);
    check(status[2:0] == 3'd4 && status[5:4] == 2'd3 && status[7] == 1'b0,
          "CAL_FAIL (reference) within 5 us");
    ref_enable = 1'b1;
    #200000;
    read_register(6'h01, status);
    check(status[2:0] == 3'd4 && status[7] == 1'b1, "CAL_FAIL holds until a restart");

    // RESTART
    write_register(6'h00, 16'h0001);
    wait_state(3'd3, 50.0, took_us);
    check(status[2:0] == 3'd3 && status[5:4] == 2'd0 && status[11:8] == 4'd0,
          $sformatf("relock after a restart in %.1f us", took_us));

    // TARGET ABOVE THE CEILING
    write_register(6'h06, 16'd6000);
    read_register(6'h06, value);
    check(value == 4096, $sformatf("target %0d after writing 6000, not 4096", value));

    // TARGET OUT OF RANGE
    // Coarse 63 at fine 32 runs at 3.16 GHz, a count of 3238.
    write_register(6'h06, 16'd3000);
    read_register(6'h06, value);
    check(value == 3000, $sformatf("target %0d after writing 3000", value));
    write_register(6'h00, 16'h0001);
    wait_state(3'd4, 20.0, took_us);
    read_register(6'h02, value);
    check(status[2:0] == 3'd4 && status[5:4] == 2'd1 && value == 63,
          $sformatf("CAL_FAIL (range) at coarse %0d after %.1f us", value, took_us));
    write_register(6'h06, 16'd4096);
    write_register(6'h00, 16'h0001);
    wait_state(3'd3, 50.0, took_us);
    check(status[2:0] == 3'd3, "relock at the normal target");

    // RE-CENTRE, THEN LOSS OF LOCK
    // Every decision an up walks fine to the fast end. The re-centre keeps the frequency, but
    // fine keeps walking until the count is out by more than 2000 ppm.
    all_ups = 1'b1;
    wait_state(3'd0, 20.0, took_us);
    all_ups = 1'b0;
    read_register(6'h08, value);
    check(value >= 1, $sformatf("%0d re-centres before the loss", value));
    read_register(6'h09, value);
    check(value == 1, $sformatf("%0d loss of lock counted", value));
    read_register(6'h01, status);
    check(status[11:8] == 4'd1, $sformatf("retry count %0d", status[11:8]));
    wait_state(3'd3, 50.0, took_us);
    check(status[2:0] == 3'd3, $sformatf("relock after the loss in %.1f us", took_us));

    // RETRY COUNT CLEAR
    #12000000;
    read_register(6'h01, status);
    check(status[2:0] == 3'd3 && status[11:8] == 4'd0,
          $sformatf("retry count %0d after 12 us of LOCKED", status[11:8]));

    // THREE LOSSES IN A ROW
    for (int loss = 1; loss <= 3; loss++) begin
      all_ups = 1'b1;
      wait_state(loss < 3 ? 3'd0 : 3'd4, 20.0, took_us);
      all_ups = 1'b0;
      if (loss < 3) wait_state(3'd3, 50.0, took_us);
    end
    read_register(6'h01, status);
    check(status[2:0] == 3'd4 && status[5:4] == 2'd2 && status[11:8] == 4'd3,
          $sformatf("third loss in a row: state %0d reason %0d retries %0d", status[2:0],
                    status[5:4], status[11:8]));
    read_register(6'h09, value);
    check(value == 4, $sformatf("%0d losses of lock counted", value));

    // RESTART FROM CAL_FAIL
    write_register(6'h00, 16'h0001);
    wait_state(3'd3, 50.0, took_us);
    check(status[2:0] == 3'd3 && status[11:8] == 4'd0 && status[5:4] == 2'd0,
          $sformatf("relock after a restart from CAL_FAIL (retries) in %.1f us", took_us));

    $display("training failures = %0d", failures);
    $display("RESULT %s", failures == 0 ? "PASS" : "FAIL");
    $finish;
  end

endmodule
