# Calibration logic timing

current_design sar_cal

set clk_period 100.0
set io_share 0.2
set derate_pct 5

# Define the clock
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Drive and load the ports
set data_inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]

# Budget the ports
# rst_n is asynchronous. Its release is retimed by the two run_sync stages before the search
# starts, so this delay only bounds the recovery and removal checks at the clear pins.
set_input_delay [expr {$clk_period * $io_share}] -clock clk $data_inputs
set_output_delay [expr {$clk_period * $io_share}] -clock clk [all_outputs]

# Derate for on-chip variation
# OpenSTA takes one of -early and -late in each command.
set_timing_derate -early [expr {1.0 - $derate_pct / 100.0}]
set_timing_derate -late [expr {1.0 + $derate_pct / 100.0}]
