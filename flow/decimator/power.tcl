# typical liberty, the routed parasitics and the gate-level simulation's activity
read_db $::env(DECIMATOR_ODB)
read_liberty $::env(DECIMATOR_LIBERTY)
read_sdc $::env(DECIMATOR_SDC)
read_spef $::env(DECIMATOR_SPEF)
set_propagated_clock [all_clocks]
read_vcd -scope $::env(DECIMATOR_SCOPE) $::env(DECIMATOR_VCD)
report_activity_annotation
report_power -digits 6

# clock rates at clk, the clock gates and every register, and the built tree's buffers
puts "density clk = [lindex [get_property [get_ports clk] activity] 0]"
foreach gate [get_cells -filter "ref_name == sg13g2_lgcp_1" *] {
  set output [get_pins -of_objects $gate -filter "direction == output"]
  puts "density [get_full_name $output] = [lindex [get_property $output activity] 0]"
}
foreach register [all_registers -cells] {
  set clock_pin [get_pins -of_objects $register -filter "is_clock == 1"]
  puts "density [get_full_name $register] = [lindex [get_property $clock_pin activity] 0]"
}
puts "clock_buffers = [llength [get_cells clkbuf_*]]"
