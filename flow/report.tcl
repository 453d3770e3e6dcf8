# ------------------------------------------------------------------------------
# report.tcl  corner timing, open nets and netlists of the routed decoder
# ------------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)
set output  $::env(FLOW_REPORT_DIR)

# ------------------------------------------------------------------------------
# Design and corners
# ------------------------------------------------------------------------------
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef

# ------------------------------------------------------------------------------
# Worst path of each corner and check
# ------------------------------------------------------------------------------
set timing $output/timing.rpt
close [open $timing w]
foreach corner {slow fast} {
  foreach delay {max min} {
    set header [open $timing a]
    puts $header "corner $corner path_delay $delay"
    close $header
    report_checks -path_delay $delay -corner $corner -digits 4 -format full >> $timing
  }
}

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
