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
# Without an activity file the estimate is vectorless. PRBS data toggles on half the bits, and
# every other input and every register keeps the tool's default.
#
# With one, every input but the clocks and every register output takes the density and duty
# that the logic bench's locked state gave its RTL signal of the same name (a register's QN
# takes the inverted duty). The clocks keep their periods above. Every other pin takes the
# activity that the tool propagates from these through the cells' functions.
if {![info exists ::env(ORX8_ACTIVITY)]} {
  set_power_activity -input_ports [get_ports dm_*] -activity 0.5
} else {
  set activity [dict create]
  set file [open $::env(ORX8_ACTIVITY)]
  foreach line [split [read $file] \n] {
    if {[llength $line] == 3} {
      dict set activity [lindex $line 0] [lrange $line 1 2]
    }
  }
  close $file

  # densities are in transitions a second, the tool takes them per time unit
  set scale [sta::time_ui_sta 1.0]
  set inputs [all_inputs -no_clocks]
  set found 0
  foreach port $inputs {
    set name [get_full_name $port]
    if {[dict exists $activity $name]} {
      lassign [dict get $activity $name] density duty
      set_power_activity -input_ports $port -density [expr {$density * $scale}] -duty $duty
      incr found
    }
  }
  puts "orx8 activity_inputs = $found [llength $inputs]"

  set registers [all_registers -cells]
  set found 0
  foreach cell $registers {
    # Yosys names a flip-flop after its signal, with the cell type after a dollar
    regsub {\$_[A-Za-z0-9_]+$} [get_full_name $cell] {} name
    set outputs [get_pins -of_objects $cell -filter "direction==output"]
    if {[dict exists $activity $name] && [llength $outputs] == 1} {
      lassign [dict get $activity $name] density duty
      if {[get_property $outputs lib_pin_name] eq "QN"} {
        set duty [expr {1.0 - $duty}]
      }
      set_power_activity -pins $outputs -density [expr {$density * $scale}] -duty $duty
      incr found
    }
  }
  puts "orx8 activity_registers = $found [llength $registers]"
  report_activity_annotation
}

report_power -digits 6
