create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty 0.25 [get_clocks clk]

# VPWR PORTS
set_input_delay 4 -clock clk [get_ports {rst_n cmd_load cmd_in}]
set_output_delay 4 -clock clk [get_ports {count[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {clk rst_n cmd_load cmd_in}]
set_load 0.005 [get_ports {count[*]}]

# ALWAYS-ON CROSSINGS
# event_in is asynchronous to clk and passes the low-side cells and lsup_x1
# into the first flop of event_sync, so only its delay is bounded. iso_sleep
# and cmd_out belong to the always-on domain, which samples cmd_out itself.
# The low-side paths take about 1.2 us at ss, and 2 us bounds them; an event
# must be held for 2 us and two clock periods to be counted.
set_max_delay 2000 -from [get_ports {event_in iso_sleep}]
set_max_delay 2000 -to [get_ports cmd_out]

# ALWAYS-ON PORTS
set_driving_cell -lib_cell inv_lv_x1 -pin Y [get_ports {event_in iso_sleep}]
set_load 0.002 [get_ports cmd_out]
