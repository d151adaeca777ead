current_design sar_logic

set period 125.0
set io_delay [expr {0.2 * $period}]

# CLOCK
# Registers run on both edges, so half-cycle paths are timed from the same clock.
create_clock -name clk -period $period [get_ports clk]

# PORTS
set data_inputs [all_inputs -no_clocks]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.02 [all_outputs]  ;# 20 fF

set_input_delay $io_delay -clock clk $data_inputs
set_output_delay $io_delay -clock clk [all_outputs]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
