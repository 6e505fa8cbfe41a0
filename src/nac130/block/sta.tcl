# OpenSTA on the routed block at one corner: sta -exit src/nac130/block/sta.tcl
# env: LIB VERILOG SPEF TOP PERIOD.  A clock on port clk when the block has
# one (registers), else a virtual clock timing input -> output paths.
foreach v {LIB VERILOG SPEF TOP PERIOD} { set $v $::env($v) }
read_liberty $LIB
read_verilog $VERILOG
link_design $TOP
read_spef $SPEF
set data_in [list]
foreach p [get_ports -quiet *] {
  set n [get_full_name $p]
  if {[get_property $p direction] eq "input" && $n ni {clk RFN RFP}} { lappend data_in $p }
}
if {[llength [get_ports -quiet clk]]} {
  create_clock -name clk -period $PERIOD [get_ports clk]
  set_propagated_clock [all_clocks]
} else {
  create_clock -name clk -period $PERIOD
}
set_input_delay 0 -clock clk $data_in
set_output_delay 0 -clock clk [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.005 [all_outputs]
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -digits 3
# the longest path into the flip-flops: the logic between registers, whichever
# path (e.g. an input into a latch) holds the worst slack
if {[llength [all_registers -edge_triggered]]} {
  puts "STA_REGISTER_PATH"
  report_checks -path_delay max -to [all_registers -edge_triggered -data_pins] \
    -fields {slew cap input_pins} -digits 3
}
puts "STA_WNS [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "STA_WHS [sta::format_time [sta::worst_slack_cmd min] 4]"
report_parasitic_annotation -report_unannotated
puts "STA_DONE"
