current_design biquad_ctrl

# write strobe
create_clock -name wr -period 20 [get_ports wr]

# host side
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# The host sets the codes and mode bits at least 5 ns ahead of the rising edge of wr and holds them 1 ns after it.
set codes [get_ports {f0_code[*] q_code[*] power_down all_pass}]
set_input_delay -clock wr -max 15 $codes
set_input_delay -clock wr -min 1 $codes

# The reset is asserted at any time but released between writes with the same margins as the codes,
# so recovery and removal are timed against wr.
set_input_delay -clock wr -max 15 [get_ports rst_n]
set_input_delay -clock wr -min 1 [get_ports rst_n]

# The outputs hold static dac codes that settle over microseconds, so they get a load but no output delay.
# The load is one lv and two hv switch gates plus the route into the analog section.
set_load 0.05 [all_outputs]

# derate
set_timing_derate -early 0.95 -cell_delay -net_delay
set_timing_derate -late 1.05 -cell_delay -net_delay
