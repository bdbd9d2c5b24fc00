current_design ducat_hitcounter

# Both edges of CLK clock the DET cells, so a count ripples within half of the period, from one edge to the next.
create_clock -name CLK -period 10 [get_ports CLK]

# inputs
set_input_transition 0.33 [all_inputs]
set_input_delay 2 -clock CLK [get_ports {READ RESET_B}]

# HIT is asynchronous to CLK and reaches only the hit latch and the first synchroniser stage, so it is not timed.
set_false_path -from [get_ports HIT]

# outputs, each column into 500 fF of column line
set_output_delay 2 -clock CLK [all_outputs]
set_load 0.5 [get_ports {DOUT[*]}]
