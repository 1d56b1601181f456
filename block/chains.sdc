# VIRTUAL CLOCK
create_clock -name vclk -period 2.0

# LATCH CLOCK
# lg is a clock of its own, so that the latch's setup and hold are checked against the falling edge
# of G and lq is timed from its rising edge. It keeps vclk's waveform, so the latch is open when ld
# changes and a D-to-Q path reaches lq beside the G-to-Q one.
create_clock -name latch_clk -period 2.0 [get_ports lg]
# The clock is propagated, so that G sees the driving cell and the routed net as every other input
# pin does, and not an ideal edge of zero slew below the Liberty's smallest index.
set_propagated_clock [get_clocks latch_clk]

# INPUTS
set_input_delay 0 -clock vclk [all_inputs]
# The driving cell's input gets the Liberty's smallest slew, so that its delay
# is read from the table and not extrapolated below it.
set_driving_cell -lib_cell mu_inv_1 -pin Y -input_transition_rise 0.0186 -input_transition_fall 0.0186 [all_inputs]

# OUTPUTS
set_output_delay 0 -clock vclk [all_outputs]
set_load 0.005 [all_outputs] ;# pF
