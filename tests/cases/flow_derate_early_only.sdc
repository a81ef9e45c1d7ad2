current_design maulband_trim
create_clock -name clk -period 50.0000 [get_ports {clk}]
set_timing_derate -early 0.9500
