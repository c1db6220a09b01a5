# Calibration logic: 20 MHz clock, ports against the analog around it

current_design calibration

set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# inputs from the kit's buffers
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# CMP settles within the latch delay (5 ns at most) after STROBE rises, and START and the reset
# release come from a controller on the same clock. A fifth of the period covers both.
set_input_delay -clock clk -max [expr {0.2 * $period}] $inputs
set_input_delay -clock clk -min 0.0 $inputs

# Each output drives one sg13g2_buf_4 (4 fF) over a short wire at the analog's edge.
set_load 0.010 [all_outputs]
set_output_delay -clock clk -max [expr {0.2 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
