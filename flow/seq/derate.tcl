#==============================================================================
# derate.tcl    Five percent timing derate, early and late
#==============================================================================
set_timing_derate -early 0.95
set_timing_derate -late  1.05
puts "seq_flow derate: early 0.95 late 1.05"
