# liberty, netlist, top and vectors are set by the driver script.

read_liberty $liberty
read_verilog $netlist
link_design $top

set handle [open $vectors r]
set lines [split [string trim [read $handle]] "\n"]
close $handle
set ports [lrange [split [lindex $lines 0] ","] 1 end]

# VECTORS
foreach line [lrange $lines 1 end] {
  set fields [split [string trim $line] ","]
  set vector [lindex $fields 0]
  foreach port $ports value [lrange $fields 1 end] {
    set_case_analysis $value [get_ports $port]
  }
  puts "UTDRIP BEGIN $vector"
  report_power -instances [get_cells *] -format json -digits 8
  puts "UTDRIP END $vector"
}
