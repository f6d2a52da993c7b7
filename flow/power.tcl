# Power of the routed logic at one corner on the logic bench's activity (sta flow/power.tcl)
source [file join [file dirname [info script]] routed.tcl]
read_routed power {FLOW_VCD FLOW_SCOPE}
read_vcd -scope $::env(FLOW_SCOPE) $::env(FLOW_VCD)

puts "power corner $::env(FLOW_CORNER)"
foreach library [get_libs *] {
  puts "library [get_name $library]"
}
report_activity_annotation
report_power -digits 6
