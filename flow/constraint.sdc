current_design mintx_mod

# clock
set clk_period 1.0
create_clock -name clk -period $clk_period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# inputs
set inputs [get_ports {din mode1 mode0 rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [concat [get_ports clk] $inputs]
set_input_delay 0.2 -clock clk $inputs

# loads of mintx_edge
# data drives its input inverter (12 um of gate) and pol the pass gate of its pol latch, each with a short wire.
set_load 0.010 [get_ports data]
set_load 0.005 [get_ports pol]

# pol
# setup of mintx_edge's pol latch with its real load, in ns: the shortest lead of pol over data at the pins
# that keeps the data edge's delay to its line within 1 ps (make pol-setup, slow corner, the worst of three)
set pol_setup 0.13

# earliest rise of data at its pin at each Liberty corner, rounded down (flow bench)
set data_rise_min_slow 0.74
set data_rise_min_fast 0.31

# mintx_edge takes pol when data rises, not at the clock edge. pol is launched half a slot earlier by the
# falling edge, so it only has to settle pol_setup before data's earliest rise after the next rising edge.
# pol and data are judged at the same corner. A session with both corners loaded, as the flow's own, takes
# the fast corner's figure, the smaller one.
if {[info exists ::sta_corner] && $::sta_corner eq "slow"} {
  set data_rise_min $data_rise_min_slow
} else {
  set data_rise_min $data_rise_min_fast
}
set_output_delay [expr {$pol_setup - $data_rise_min}] -clock clk [get_ports pol]

# data
# data rises after the rising clock edge (toggle) and returns after the falling one (follow). Against the next
# rising edge the return would get half a cycle less than the rise, so each edge is bounded instead by one slot
# from the clock edge that launched it, which keeps every pulse in its own slot. Both paths are a clock-to-output
# and the same XOR, so data stays high for about half a slot.
set data_delay_max $clk_period
set_max_delay $data_delay_max -from [get_clocks clk] -to [get_ports data]
