# Crystal clock, 32.768 kHz
current_design duty_cycle_fsm

set clk_period 30517.578
create_clock -name clk -period $clk_period [get_ports clk]

# Each comparator clocks its own catch flags, and the synchroniser behind them
# takes the flags into clk, so both comparator clocks are asynchronous to clk.
create_clock -name cmp_lo -period $clk_period [get_ports cmp_lo]
create_clock -name cmp_hi -period $clk_period [get_ports cmp_hi]
set_clock_groups -asynchronous -group clk -group cmp_lo -group cmp_hi

# Inputs and outputs
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {reset_n mode stall}]
set_input_delay [expr {0.2 * $clk_period}] -clock clk [get_ports {reset_n mode stall}]
set_output_delay [expr {0.2 * $clk_period}] -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# RESET_N, MODE and STALL are asynchronous and enter through their own synchronisers,
# and their direct paths to EN, CMP_EN and SETTLE_N are level overrides.
set_false_path -from [get_ports {reset_n mode stall}]
