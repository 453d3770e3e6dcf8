# ------------------------------------------------------------------------------
# report.tcl  open nets and supplied netlist of the routed decoder
# ------------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set output  $::env(FLOW_REPORT_DIR)

read_db $results/6_final.odb

# ------------------------------------------------------------------------------
# Signal nets with pins but no wire
# ------------------------------------------------------------------------------
set block [ord::get_db_block]
set open_nets 0
set routing [open $output/routing.rpt w]
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} {
    continue
  }
  set pins [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$pins > 1 && [$net getWire] eq "NULL"} {
    puts $routing "unrouted [$net getName]"
    incr open_nets
  }
}
puts $routing "nets [llength [$block getNets]]"
puts $routing "unrouted nets $open_nets"
close $routing

# ------------------------------------------------------------------------------
# Netlist with supply pins for the power-up test
# ------------------------------------------------------------------------------
write_verilog -include_pwr_gnd $output/6_final_pg.v
