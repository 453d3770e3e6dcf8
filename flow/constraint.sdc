# ------------------------------------------------------------------------------
# constraint.sdc  band-change timing of the decoder
# ------------------------------------------------------------------------------

current_design decoder

# ------------------------------------------------------------------------------
# Band-change budget
# ------------------------------------------------------------------------------
# The datasheet's band-change time of 100 ns is the period of a virtual clock
# that launches the code and judges the settled band. The code arrives at most
# 10 ns after the edge, and the filter needs 62 ns to settle within 1% at its
# worst corner, which with 18 ns of margin leaves 80 ns after the selects. The
# decoder's share is the remaining 10 ns.
set period            100.0
set code_delay_max     10.0
set select_delay_max   80.0

# The code may move right at the edge, and the switch bank needs the old
# select until that edge. Both minimum delays are therefore zero, so the hold
# slack is the decoder's own shortest path at the fast corner.
set code_delay_min      0.0
set select_delay_min    0.0

create_clock -name band_clock -period $period

set codes   [get_ports {code0 code1 code2}]
set selects [get_ports {sel1 sel2 sel3 sel4 sel5 sel6}]

set_input_delay  -max $code_delay_max   -clock band_clock $codes
set_input_delay  -min $code_delay_min   -clock band_clock $codes
set_output_delay -max $select_delay_max -clock band_clock $selects
set_output_delay -min $select_delay_min -clock band_clock $selects

# ------------------------------------------------------------------------------
# Drive, load and derate
# ------------------------------------------------------------------------------
# Each select drives one minimum inverter of the switch bank (about 3 fF) over
# up to 100 um of wire, taken as 20 fF in all.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $codes
set_load 0.020 $selects

set_timing_derate -early 0.95
set_timing_derate -late  1.05
