# ==============================================================================
# testctl.sdc   testctl constraints at 2.56 MHz
# ==============================================================================

current_design testctl

# ------------------------------------------------------------------------------
# Clock
# ------------------------------------------------------------------------------

set period 390.625
create_clock -name clk -period $period [get_ports clk]

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs -no_clocks]
set_load 0.010 [all_outputs]

# The bit settles through the level shifter at least 30 ns before the falling
# edge that captures it, and is held through CLK low.
set_input_delay  -clock clk -max [expr {$period / 2 - 30}] [get_ports bit_in]
set_input_delay  -clock clk -min 0                         [get_ports bit_in]

set_input_delay  -clock clk -max [expr {$period * 0.2}]    [get_ports {test rst_n}]
set_input_delay  -clock clk -min 0                         [get_ports {test rst_n}]
set_output_delay -clock clk -max [expr {$period * 0.2}]    [all_outputs]
set_output_delay -clock clk -min 0                         [all_outputs]

# ------------------------------------------------------------------------------
# Derates
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05
