source /opt/signoff/sdc.tcl

create_clock -name clk -period 20 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# drivers and loads
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {rst_n en trip}]
set_load 0.01 [all_outputs]

# port budgets
set outside [at_mean_arrival clk]
set asynchronous [get_ports {rst_n en trip}]

# rst_n, en and trip are asynchronous and reach only synchroniser flops, so half the period is left to their source
set_input_delay {*}$outside -max 10 $asynchronous
set_input_delay {*}$outside -min 0 $asynchronous

# a hold or removal check against an asynchronous edge means nothing, so none is made from these ports
set_false_path -hold -from $asynchronous

# outputs drive the phases level shifters
set_output_delay {*}$outside -max 10 [all_outputs]
set_output_delay {*}$outside -min 0 [all_outputs]
