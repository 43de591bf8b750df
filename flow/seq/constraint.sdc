#==============================================================================
# constraint.sdc    Test clock and port delays of the sequencer
#==============================================================================

#------------------------------------------------------------------------------
# Clock
#------------------------------------------------------------------------------
# 10 MHz, as in the transistor bench: the settle counts of seq.sv are sized in
# clocks of 100 ns, so a faster clock would cut the analog settling short
set clk_period 100.0
create_clock -name test_clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks test_clk]
set_clock_uncertainty -hold  0.05 [get_clocks test_clk]

#------------------------------------------------------------------------------
# Ports
#------------------------------------------------------------------------------
set inputs [list [get_ports rst_n] [get_ports start] [get_ports win_hi] [get_ports win_lo]]
set_driving_cell -lib_cell sg13g2_buf_4 $inputs
set_load 0.01 [all_outputs]

# budgets count from the registers' mean clock arrival once the tree is built
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival test_clk]
set_input_delay  {*}$outside -max [expr {0.2 * $clk_period}] $inputs
set_input_delay  {*}$outside -min 0.0                         $inputs
set_output_delay {*}$outside -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay {*}$outside -min 0.0                         [all_outputs]
