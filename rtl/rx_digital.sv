// Receive slice logic: deserialiser, frequency counter, loop filter, training and registers.
module rx_digital (
  input  logic        clk2g,
  input  logic        clk500,
  input  logic        ref125,
  input  logic        rst_n,
  input  logic        dm_d0_even,
  input  logic        dm_d0_odd,
  input  logic        dm_e90_even,
  input  logic        dm_e90_odd,
  input  logic        dm_d180_even,
  input  logic        dm_d180_odd,
  input  logic        dm_e270_even,
  input  logic        dm_e270_odd,
  input  logic [5:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  output logic [62:0] coarse,
  output logic [62:0] fine,
  output logic        prop_en,
  output logic [15:0] rx_data,
  output logic [15:0] rx_edge,
  output logic        rx_valid,
  output logic        locked
);

  // RESETS
  logic rst500_n;
  logic rst2g_n;          // rising clk2g
  logic rst2g_falling_n;  // falling clk2g

  reset_synchroniser u_reset_500 (.clk(clk500), .rst_n(rst_n), .rst_sync_n(rst500_n));
  reset_synchroniser u_reset_2g (.clk(clk2g), .rst_n(rst_n), .rst_sync_n(rst2g_n));
  reset_synchroniser #(.FALLING(1'b1)) u_reset_2g_falling (
    .clk(clk2g), .rst_n(rst_n), .rst_sync_n(rst2g_falling_n)
  );

  // WORDS
  deserialiser u_deserialiser (
    .clk2g(clk2g), .rst2g_n(rst2g_falling_n), .clk500(clk500), .rst500_n(rst500_n),
    .dm_d0_odd(dm_d0_odd), .dm_e90_odd(dm_e90_odd), .dm_d180_odd(dm_d180_odd),
    .dm_e270_odd(dm_e270_odd), .dm_d0_even(dm_d0_even), .dm_e90_even(dm_e90_even),
    .dm_d180_even(dm_d180_even), .dm_e270_even(dm_e270_even),
    .rx_data(rx_data), .rx_edge(rx_edge), .rx_valid(rx_valid)
  );

  // REGISTERS
  logic        restart;
  logic        prbs_select;
  logic        prbs_clear;
  logic [15:0] target;
  logic [3:0]  integral_shift;
  logic [2:0]  state;
  logic [1:0]  fail_reason;
  logic        prbs_sync;
  logic        ref_present;
  logic [3:0]  retries;
  logic [5:0]  coarse_code;
  logic [5:0]  fine_code;
  logic [15:0] freq_count;
  logic [15:0] prbs_errors;
  logic [15:0] ratio;
  logic [15:0] recentres;
  logic [15:0] lock_losses;

  registers u_registers (
    .clk(clk500), .rst_n(rst500_n),
    .reg_addr(reg_addr), .reg_wdata(reg_wdata), .reg_write(reg_write), .reg_rdata(reg_rdata),
    .restart(restart), .prbs_select(prbs_select), .prbs_clear(prbs_clear), .target(target),
    .integral_shift(integral_shift),
    .state(state), .fail_reason(fail_reason), .prbs_sync(prbs_sync), .ref_present(ref_present),
    .retries(retries), .coarse_code(coarse_code), .fine_code(fine_code),
    .freq_count(freq_count), .prbs_errors(prbs_errors), .ratio(ratio), .recentres(recentres),
    .lock_losses(lock_losses)
  );

  // FREQUENCY COUNTER
  logic meas_start;
  logic meas_long;
  logic meas_abort;
  logic meas_ready;
  logic meas_done;

  freq_counter u_freq_counter (
    .clk2g(clk2g), .rst2g_n(rst2g_n), .clk500(clk500), .rst500_n(rst500_n), .ref125(ref125),
    .start(meas_start), .long_window(meas_long), .abort(meas_abort), .ready(meas_ready),
    .done(meas_done), .count(freq_count), .ref_present(ref_present)
  );

  // LOOP FILTER
  logic       fine_load;
  logic [5:0] fine_load_code;
  logic       window_clear;
  logic       balance_valid;
  logic       balanced;

  loop_filter u_loop_filter (
    .clk(clk500), .rst_n(rst500_n), .rx_data(rx_data), .rx_edge(rx_edge), .rx_valid(rx_valid),
    .enable(prop_en), .shift(integral_shift), .load(fine_load), .load_code(fine_load_code),
    .window_clear(window_clear), .fine(fine_code), .balance_valid(balance_valid),
    .balanced(balanced)
  );

  // TRAINING
  train_sequencer u_train_sequencer (
    .clk(clk500), .rst_n(rst500_n), .restart(restart), .target(target),
    .ref_present(ref_present),
    .meas_start(meas_start), .meas_long(meas_long), .meas_abort(meas_abort),
    .meas_ready(meas_ready), .meas_done(meas_done), .meas_count(freq_count),
    .fine(fine_code), .fine_load(fine_load), .fine_load_code(fine_load_code),
    .window_clear(window_clear), .balance_valid(balance_valid), .balanced(balanced),
    .coarse(coarse_code), .prop_en(prop_en), .locked(locked), .state(state),
    .fail_reason(fail_reason), .retries(retries), .ratio(ratio), .recentres(recentres),
    .lock_losses(lock_losses)
  );

  // PRBS CHECK
  prbs_checker u_prbs_checker (
    .clk(clk500), .rst_n(rst500_n), .data(rx_data), .valid(rx_valid), .select(prbs_select),
    .clear(prbs_clear), .sync(prbs_sync), .errors(prbs_errors)
  );

  // DCO BANKS
  thermometer #(.RESET_CODE(6'd63)) u_coarse_units (
    .clk(clk500), .rst_n(rst500_n), .code(coarse_code), .units(coarse)
  );

  thermometer #(.RESET_CODE(6'd32)) u_fine_units (
    .clk(clk500), .rst_n(rst500_n), .code(fine_code), .units(fine)
  );

endmodule
