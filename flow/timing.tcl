# Slack and power of the routed pilot_ring_control at one corner (OpenSTA)

read_liberty $env(LIBERTY)
read_verilog $env(RESULTS)/6_final.v
link_design pilot_ring_control
read_sdc $env(SDC)
read_spef $env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# Slack
puts "setup_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd max] * 1e9}]]"
puts "hold_slack_ns = [format %.4f [expr {[sta::worst_slack_cmd min] * 1e9}]]"

# Power
read_vcd -scope activity_tb/dut $env(VCD)
report_activity_annotation
lassign [sta::design_power [sta::cmd_scene]] internal switching leakage total
puts "total_power_uw = [format %.4f [expr {$total * 1e6}]]"
puts "leakage_na = [format %.4f [expr {$leakage / $env(SUPPLY) * 1e9}]]"
exit
