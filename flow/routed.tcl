# The routed logic read into OpenSTA with the Liberty files in FLOW_LIBS, after checking that each
# named environment variable is set; sourced by flow/report.tcl and flow/power.tcl
proc read_routed {script names} {
  foreach name [concat {FLOW_RESULTS FLOW_SDC FLOW_CORNER FLOW_LIBS} $names] {
    if {![info exists ::env($name)]} {
      puts "$script: $name is not set"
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
}
