# ellwake_ctrl constraints

current_design ellwake_ctrl

# Reference clock
create_clock -name refg -period 250 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks refg]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs and outputs
# run is asynchronous. The top's clock gate latches it only while the reference clock is low, so a
# run edge is timed as arriving half a period ahead of the next refg edge.
set_input_delay 125 -clock refg [get_ports run]
set_output_delay 50 -clock refg [get_ports ready]

# Drivers and loads
set_driving_cell -lib_cell sg13g2_lgcp_1 -pin GCLK [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports run]
set_load 0.005 [get_ports ready]
