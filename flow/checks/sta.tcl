# OpenSTA on the flow's final netlist with our Liberty at every corner (tt, ss, ff: typical,
# slow for setup, fast for hold), the block's constraints and the parasitics OpenRCX
# extracted from the routed block. One line of slacks per corner.
#   env: WCL_LIB_DIR (holds wcl_<corner>.lib), WCL_CORNERS ("tt ss ff"), WCL_NETLIST, WCL_SDC,
#        WCL_SPEF (may be empty), WCL_TOP
set corners $::env(WCL_CORNERS)
define_corners {*}$corners
foreach c $corners {
  read_liberty -corner $c $::env(WCL_LIB_DIR)/wcl_$c.lib
}
read_verilog $::env(WCL_NETLIST)
link_design $::env(WCL_TOP)
read_sdc $::env(WCL_SDC)
if {$::env(WCL_SPEF) ne "" && [file exists $::env(WCL_SPEF)]} {
  read_spef $::env(WCL_SPEF)
  puts "STA_PARASITICS spef $::env(WCL_SPEF)"
} else {
  puts "STA_PARASITICS none (wire load only)"
}
report_clock_properties
foreach c $corners {
  puts "== corner $c"
  report_checks -corner $c -path_delay max -fields {slew cap input_pins} -digits 3
  report_checks -corner $c -path_delay min -fields {slew cap input_pins} -digits 3
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
foreach c $corners {
  puts "STA_$c WNS [format %.3f [sta::worst_slack -corner $c -max]] WHS [format %.3f [sta::worst_slack -corner $c -min]]"
}
puts "STA_WNS [sta::format_time [sta::worst_slack_cmd max] 3]"
puts "STA_WHS [sta::format_time [sta::worst_slack_cmd min] 3]"
puts "STA_TNS [sta::format_time [sta::total_negative_slack_cmd max] 3]"
puts "STA_DONE"
exit
