# MOLT SAR constraints

current_design molt_sar

# Create the 1 MHz clock
set clk_period 1000
create_clock -name clk -period $clk_period [get_ports clk]

# Derate cells and nets by 5 %
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs
# ready comes from the start-up block's current sense and regulated from the
# regulation monitor, each through a kit buffer, like rst_n and comp.
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n ready comp regulated}]

# Budget the asynchronous inputs
# rst_n, ready, regulated and comp are asynchronous to clk in the product.
# They are timed against clk anyway with a fifth of the period, which keeps
# them short and leaves room before the registers on the falling edge. ready
# and regulated reach reset pins only, so their budget bounds recovery and
# removal there. With a minimum of 0, the hold repair delays them past the
# latency of the clock tree.
set_input_delay -clock clk -max [expr {0.2 * $clk_period}] [get_ports {rst_n ready comp regulated}]
set_input_delay -clock clk -min 0 [get_ports {rst_n ready comp regulated}]

# Budget and load the outputs
# eq is clk gated by a register, so its path from clk through the AND gate
# is timed like the others.
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.01 [all_outputs]
