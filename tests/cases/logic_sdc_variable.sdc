create_clock -name trim_load -period $period -waveform {0 25} [get_ports trim_load]
set_input_delay -clock trim_load -clock_fall -max 10 [get_ports {d0 d1 d2 d3 rst_n}]
