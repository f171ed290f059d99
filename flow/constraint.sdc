# ----------------------------------------------------------------------------
# constraint.sdc  timing constraints of the self-test sequencer
# ----------------------------------------------------------------------------

# Read by the flow at every step, again by post_cts.tcl with the tree built,
# and by report.tcl on the routed layout. Times in ns, loads in pF.
# The flow takes ABC's period from the first clk_period line.
set clk_period 2.0
set io_delay   [expr {0.2 * $clk_period}]

# ----------------------------------------------------------------------------
# Clock: 500 MHz on tclk
# ----------------------------------------------------------------------------

create_clock -name tclk -period $clk_period [get_ports tclk]

# Ideal until the tree is built; its own latency after.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Ports: 20% of the period outside, a buf_4 driving each input (the clock
# too), 10 fF loads
# ----------------------------------------------------------------------------

set inputs [get_ports {test_rst_n test_start comp}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set_input_delay  $io_delay -clock tclk $inputs
set_output_delay $io_delay -clock tclk [all_outputs]

# ----------------------------------------------------------------------------
# Derates: 5% early and late, on cells and nets
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
