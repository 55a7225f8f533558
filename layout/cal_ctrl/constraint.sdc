# Constraints of cal_ctrl (ORFS, sky130hd). Times in ns, loads in pF.
current_design cal_ctrl

# 1 MHz calibration clock from the bench.
set clk_period 1000.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# Inputs. sign[4:0] are the breakpoint cells' comparator outputs, asynchronous to clk and sampled by
# two flip-flop stages; rst_n is the asynchronous reset, released by the bench between clock edges.
# The delays below bound only the on-block paths from these pins: 20 % of the period for their
# latest arrival, none for their earliest (so hold and removal are checked at the pins' own edge).
set in_ports [list rst_n {sign[*]}]
set_input_delay -clock clk -max [expr 0.2 * $clk_period] [get_ports $in_ports]
set_input_delay -clock clk -min 0.0 [get_ports $in_ports]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_2 -pin Y [get_ports $in_ports]

# Outputs (trim, sel, done) drive the transistor inverters that receive them in the analog blocks:
# a few fF of gate and some wire.
set_output_delay -clock clk -max [expr 0.2 * $clk_period] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
set_load 0.01 [all_outputs]

# 5 % derate, early and late, on cell and net delays.
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
