# TRIM_LOAD CLOCK
# trim_load is the latch enable. It is timed as the 20 MHz clock of the digital side that drives
# it, high for half a period. benches/logic.py takes the pulse from this line.
create_clock -name trim_load -period 50 -waveform {0 25} [get_ports trim_load]
set_clock_uncertainty -setup 0.2 [get_clocks trim_load]
set_clock_uncertainty -hold 0.05 [get_clocks trim_load]

# DERATE
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# INPUTS
# The digital side changes d0 to d3 and rst_n on the falling edge of its clock, so a code is set
# up half a period before trim_load rises and held half a period after it falls.
set inputs [get_ports {d0 d1 d2 d3 rst_n}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {trim_load d0 d1 d2 d3 rst_n}]
set_input_delay -clock trim_load -clock_fall -max 10 $inputs
set_input_delay -clock trim_load -clock_fall -min 2 $inputs

# ANALOG TRIM
# Every output drives its switch gates in the 30 degenerations (28 units and the bias), 2.84 pF
# for q0 and q1, 0.12 pF for q2 and 0.23 pF for q3 at typical with the switches on. The loads
# add 0.1 pF for the wire across the filter and are rounded up.
set_load 2.95 [get_ports {q0 q1}]
set_load 0.22 [get_ports q2]
set_load 0.34 [get_ports q3]

# The trim sets DC levels in the bias and the units and is never sampled, so q only has to
# settle within one period of trim_load.
set outputs [get_ports {q0 q1 q2 q3}]
set_output_delay -clock trim_load -max 0 $outputs
set_output_delay -clock trim_load -min 0 $outputs

set_max_fanout 8 [current_design]
