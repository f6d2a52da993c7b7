# Power of the routed logic at one corner on the logic bench's activity (sta flow/power.tcl)
foreach name {FLOW_RESULTS FLOW_SDC FLOW_CORNER FLOW_LIBS FLOW_VCD FLOW_SCOPE} {
  if {![info exists ::env($name)]} {
    puts "power: $name is not set"
    exit 1
  }
}

foreach library $::env(FLOW_LIBS) {
  read_liberty $library
}
read_verilog $::env(FLOW_RESULTS)/6_final.v
link_design pll_ctrl
read_sdc $::env(FLOW_SDC)
read_spef $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]
read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)

puts "power corner $::env(FLOW_CORNER)"
foreach library [get_libs *] {
  puts "library [get_name $library]"
}
report_activity_annotation
report_power -digits 6
