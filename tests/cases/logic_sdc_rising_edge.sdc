create_clock -name trim_load -period 50 -waveform {0 25} [get_ports trim_load]
set_input_delay -clock trim_load -max 10 [get_ports {d0 d1 d2 d3 rst_n}]
set_input_delay -clock trim_load -min 2 [get_ports {d0 d1 d2 d3 rst_n}]
