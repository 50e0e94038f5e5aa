# CLOCKS
# div_cmos makes both clocks from one 2 GHz clock and one reset, with rising edges aligned, so
# they stay related and every crossing between them is timed.
create_clock -name clk250 -period 4.0 -waveform {0.0 2.0} [get_ports clk250]
create_clock -name clk125 -period 8.0 -waveform {0.0 4.0} [get_ports clk125]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# BUDGETS
set rx_word_max 1.659     ;# deser8 output delay after the clk250 rising edge, slow, far deser8
set rx_word_min 0.349     ;# the same at fast, nearest deser8
set register_in_max 3.2   ;# register port, 40% of clk125 either side
set register_in_min 0.2
set register_out_max 3.2
set register_out_min 0.0
set code_out_max 4.0      ;# route to the slicer bank and the CTLE
set code_out_min 0.0
set reset_bound 4.0

# DRIVERS AND LOADS
set data_inputs [get_ports {rx_word[*] reg_address[*] reg_write reg_write_data[*] reset}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.010 [all_outputs]

# DESERIALISER WORD
# deser8 loads on the clk250 rising edge and the gearbox captures on the falling edge, so the
# word has half a period to settle either side of the capture.
set_input_delay -clock clk250 -max $rx_word_max [get_ports {rx_word[*]}]
set_input_delay -clock clk250 -min $rx_word_min [get_ports {rx_word[*]}]

# REGISTER PORT
set register_inputs [get_ports {reg_address[*] reg_write reg_write_data[*]}]
set register_outputs [get_ports {reg_read_data[*] done locked}]
set_input_delay -clock clk125 -max $register_in_max $register_inputs
set_input_delay -clock clk125 -min $register_in_min $register_inputs
set_output_delay -clock clk125 -max $register_out_max $register_outputs
set_output_delay -clock clk125 -min $register_out_min $register_outputs

# SLICER AND CTLE CODES
set code_outputs [get_ports {code_i_low[*] code_i_mid[*] code_i_high[*] code_q_low[*] code_q_mid[*] code_q_high[*] trim ctle_code[*]}]
set_output_delay -clock clk125 -max $code_out_max $code_outputs
set_output_delay -clock clk125 -min $code_out_min $code_outputs

# The codes drive DACs and the CTLE, not registers, and the sequencer counts nothing for
# SETTLE = 8 word clocks after each change, so a code is given eight clk125 periods to arrive.
set_multicycle_path -setup 8 -to $code_outputs
set_multicycle_path -hold 7 -to $code_outputs

# RESET
# Reset is asserted asynchronously, so its paths keep only a bound on the tree (recovery at
# every flop, no removal check).
set_max_delay $reset_bound -ignore_clock_latency -from [get_ports reset]
set_false_path -hold -from [get_ports reset]

# The first stage of each reset synchroniser is released at any time against its clock and
# settles in the second stage.
set reset_first_stages [get_cells {gearbox.reset_stages[0]* clk125_reset_stages[0]*}]
set_false_path -from [get_ports reset] -to [get_pins -of_objects $reset_first_stages -filter "direction == input && name == RESET_B"]
