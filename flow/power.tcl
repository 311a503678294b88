set results $::env(ORX8_RESULTS)

read_db $results/6_final.odb
foreach library $::env(ORX8_LIBS) {
  read_liberty $library
}
read_sdc $::env(ORX8_FLOW)/constraint.sdc
read_spef $results/6_final.spef

# CLOCKS AT LOCK
create_clock -name clk2g -period 500 [get_ports clk2g]
create_clock -name clk500 -period 2000 [get_ports clk500]
set_propagated_clock [all_clocks]

# ACTIVITY
# PRBS data toggles on half the bits, and the rest keeps the tool's default.
set_power_activity -input_ports [get_ports dm_*] -activity 0.5

report_power -digits 6
