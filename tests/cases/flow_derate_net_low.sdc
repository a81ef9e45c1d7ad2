current_design maulband_trim
create_clock -name clk -period 50.0000 [get_ports {clk}]
set_timing_derate -cell_delay -early 0.9200
set_timing_derate -cell_delay -late 1.0400
set_timing_derate -net_delay -early 0.9700
set_timing_derate -net_delay -late 1.0600
