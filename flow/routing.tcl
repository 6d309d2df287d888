# Antenna violations and unrouted nets of the routed pilot_ring_control (OpenROAD)

read_db $env(RESULTS)/6_final.odb

puts "antenna_nets = [check_antennas]"

set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] ni {SIGNAL CLOCK}} { continue }
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} { continue }
  if {[$net getWire] == "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
puts "unrouted_nets = $unrouted"
