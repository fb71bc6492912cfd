# adc_logic: 2.56 MHz, every register on the falling edge
current_design adc_logic
source /opt/signoff/sdc.tcl

set period 390.625
create_clock -name clk -period $period [get_ports clk]

# Edge jitter of the sampling clock (2 ns rms) is far below the budgets, but we keep five sigma
# of it on setup.
set_clock_uncertainty -setup 10.0 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# drivers and loads
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports clk]
set_load 0.01 [all_outputs]
set_max_transition 1.0 [current_design]

# ports
# The comparator latches settle within 50 ns of the rising edge and are sampled on the falling
# one. The DAC switches expect their selection within 20 ns of the falling edge, so outputs are
# given the rest of the period as external delay.
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 50.0 $inputs
set_input_delay {*}$outside -min 0.0 $inputs
set_output_delay {*}$outside -clock_fall -max [expr {$period - 20.0}] [all_outputs]
set_output_delay {*}$outside -clock_fall -min 0.0 [all_outputs]
