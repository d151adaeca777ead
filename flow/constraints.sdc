current_design sar_logic

set period 125.0

# CLOCK
# Registers run on both edges, so half-cycle paths are timed from the same clock.
create_clock -name clk -period $period [get_ports clk]

# UNCERTAINTY AND DUTY CYCLE
# CLK may run from 45 % to 55 % duty, so either phase can be 5 % of the period
# short. Paths between opposite edges carry that on top of the jitter margin.
set jitter_setup 0.5
set jitter_hold 0.1
set duty_loss [expr {0.05 * $period}]

set_clock_uncertainty -setup $jitter_setup -rise_from clk -rise_to clk
set_clock_uncertainty -setup $jitter_setup -fall_from clk -fall_to clk
set_clock_uncertainty -setup [expr {$jitter_setup + $duty_loss}] -rise_from clk -fall_to clk
set_clock_uncertainty -setup [expr {$jitter_setup + $duty_loss}] -fall_from clk -rise_to clk
set_clock_uncertainty -hold $jitter_hold -from clk -to clk

# LOADS
# Every output drives one digbuf (about 3 fF of gate) over at most about 40 um of wire.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ANALOG CONTROLS
# The DAC drivers, switches and latch clock must change within this of the CLK
# edge that launches them, clock tree included.
set controls [get_ports {up[*] dn[*] up_dummy dn_dummy track_h track_l top_on latch_clk}]
set control_delay 5.0
set_max_delay $control_delay -to $controls

# CODE AND DONE
set_max_delay 10.0 -to [get_ports {dout[*] done}]

# COMPARATOR DECISION
# comp follows the falling edge that raises latch_clk: the latch clock's own bound,
# 1 ns through digbuf and its wire, and the specification's 15 ns decision limit.
# The output latch holds the decision until the next strobe.
set digbuf_delay 1.0
set decision_limit 15.0
set_input_delay -clock clk -clock_fall -max [expr {$control_delay + $digbuf_delay + $decision_limit}] [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports comp]

# RANGE
# Taken at the falling edge of cycle 15 with 10 ns of setup and 10 ns of hold.
set range_setup 10.0
set range_hold 10.0
set_input_delay -clock clk -clock_fall -max [expr {$period - $range_setup}] [get_ports range_sel]
set_input_delay -clock clk -clock_fall -min $range_hold [get_ports range_sel]

# RESET
# rst_n reaches only the asynchronous set of the synchroniser flop, so its release
# is timed by that flop's recovery and removal checks at the falling edge. Setup and
# hold there fix the cycle in which the first conversion starts.
set reset_setup 10.0
set reset_hold 10.0
set_input_delay -clock clk -clock_fall -max [expr {$period - $reset_setup}] [get_ports rst_n]
set_input_delay -clock clk -clock_fall -min $reset_hold [get_ports rst_n]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05
