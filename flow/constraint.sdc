current_design rx_digital

# SETTINGS
# Times are in ps and loads in fF. The DCO frequency sits above the highest that training
# visits at any corner, with 5 % margin.
set dco_ghz 4.5
set clk2g_period [expr {2000.0 / $dco_ghz}]
set clk500_period [expr {4 * $clk2g_period}]

# Divider and demux bench figures (schematic): clk2g_to_clk500_ps, demux_clk_to_q_min_ps and
# demux_clk_to_q_max_ps of the runs divider_ss, divider_ff, demux_ss and demux_ff.
set clk500_latency {slow 77.477 fast 45.387}
set demux_delay_max {slow 59.188 fast 33.907}
set demux_delay_min {slow 38.595 fast 22.271}

# Timing one corner alone takes its own figures; the flow, which repairs both corners in one
# session, takes the whole window.
if {[info exists ::env(ORX8_CORNER)]} {
  set corner $::env(ORX8_CORNER)
  set latency_early [dict get $clk500_latency $corner]
  set latency_late $latency_early
  set input_max [dict get $demux_delay_max $corner]
  set input_min [dict get $demux_delay_min $corner]
} else {
  set latency_early [dict get $clk500_latency fast]
  set latency_late [dict get $clk500_latency slow]
  set input_max [dict get $demux_delay_max slow]
  set input_min [dict get $demux_delay_min fast]
}

# CLOCKS
create_clock -name clk2g -period $clk2g_period [get_ports clk2g]
create_clock -name clk500 -period $clk500_period [get_ports clk500]
set_clock_latency -source -early $latency_early [get_clocks clk500]
set_clock_latency -source -late $latency_late [get_clocks clk500]
create_clock -name ref125 -period 8000 [get_ports ref125]
set_clock_groups -asynchronous -group {clk2g clk500} -group {ref125}

# DCO/32 does not enter rx_digital: the frequency counter counts clk2g cycles between
# synchronised reference edges.

# DEMUX BITS
# The demux passes every bit on the rising clk2g edge, and the logic takes it on the falling one.
set demux_bits [get_ports dm_*]
set_input_delay -clock clk2g -max $input_max $demux_bits
set_input_delay -clock clk2g -min $input_min $demux_bits

# REGISTER BUS AND WORD
# The core on the far side is clocked by clk500 and gets 70 % of the period.
set core_budget [expr {0.3 * $clk500_period}]
set_input_delay -clock clk500 $core_budget [get_ports {reg_addr* reg_wdata* reg_write}]
set_output_delay -clock clk500 $core_budget [get_ports {reg_rdata* rx_data* rx_edge* rx_valid locked}]
set_output_delay -clock clk500 $core_budget [get_ports {coarse* fine* prop_en}]

# RESET
# rst_n clears asynchronously and is released through a synchroniser in each domain.
set_false_path -from [get_ports rst_n]

# PORTS
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R [get_ports {dm_* reg_* rst_n ref125}]
set_load 2.0 [all_outputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
