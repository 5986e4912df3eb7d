# liberty, netlist, top and vectors are set by the driver script.

read_liberty $liberty
read_verilog $netlist
link_design $top

# A stored output is set on the cell pin that drives it, because a case on the output
# port does not reach the latch's when conditions.
proc case_target {port} {
  if {[get_property [get_ports $port] direction] == "output"} {
    return [get_pins -of_objects [get_nets $port] -filter "direction == output"]
  }
  return [get_ports $port]
}

set handle [open $vectors r]
set lines [split [string trim [read $handle]] "\n"]
close $handle
set ports [lrange [split [lindex $lines 0] ","] 1 end]

# VECTORS
foreach line [lrange $lines 1 end] {
  set fields [split [string trim $line] ","]
  set vector [lindex $fields 0]
  foreach port $ports value [lrange $fields 1 end] {
    set_case_analysis $value [case_target $port]
  }
  puts "UTDRIP BEGIN $vector"
  report_power -instances [get_cells *] -format json -digits 8
  puts "UTDRIP END $vector"
}
