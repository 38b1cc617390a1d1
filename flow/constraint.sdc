# ============================================================================
# constraint.sdc      Trim controller on the 500 MHz lane clock
# ============================================================================

current_design cislane_trim

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------

set clk_period 2.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.05 [get_clocks clk]
set_clock_uncertainty -hold  0.02 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# ----------------------------------------------------------------------------
# Derates and port electrical
# ----------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

# cmp changes about 2.1 ns after the falling clk edge of its sample (2.3 ns
# at ss), which is 1.1 to 1.3 ns after the following rising edge, and holds
# for one more period, so it is given 1.4 ns late and 0.8 ns early.
set_input_delay -clock clk -max 1.4 [get_ports cmp]
set_input_delay -clock clk -min 0.8 [get_ports cmp]

# start comes from a tester register on clk and fuse from the fuse latches,
# which are static after power-up, so both get a register's clk-to-q and
# wiring late and nothing early.
set_input_delay -clock clk -max 0.3 [get_ports {start fuse[*]}]
set_input_delay -clock clk -min 0.0 [get_ports {start fuse[*]}]

# rst_n is asserted asynchronously and released from a register on clk, so
# its release is timed as a synchronous input (recovery and removal).
set_input_delay -clock clk -max 0.3 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

# ----------------------------------------------------------------------------
# Outputs
# ----------------------------------------------------------------------------

# trim must be at the lane before the falling clk edge 1 ns after the rising
# one, so the DAC has at least a whole cycle before the earliest trial read.
set_output_delay -clock clk -max [expr {$clk_period / 2}] [get_ports {trim[*]}]

# test switches trim between the fuses and the trial only at start and at
# done. The first trial is read 12 cycles after start, and after done the
# lane is in mission mode, so that path gets two periods.
set_multicycle_path -setup 2 -from [get_cells test*] -to [get_ports {trim[*]}]
set_multicycle_path -hold  1 -from [get_cells test*] -to [get_ports {trim[*]}]

# test and swap change only where a bit-5 trial begins, which is read 12
# cycles later, so they get the period.
set_output_delay -clock clk -max 0.0 [get_ports {test swap}]

# code, clamp and done are read by the tester after done, and get the period
# less 0.5 ns for its wiring and register.
set_output_delay -clock clk -max 0.5 [get_ports {code[*] clamp done}]

# The lane pins are not clocked, so nothing is required early.
set_output_delay -clock clk -min 0.0 [all_outputs]
