# Slice interface: data and edge from the deserializer, timed on the mission clock

# pin load that the deserializer deck drives, and the logic's own input limit
set deserializer_load_pf 0.020
set_max_capacitance 0.005 [get_ports {data[*] edges[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [get_ports {data[*] edges[*]}]

# data and edge change after the falling edge of clk250; budgets to be measured
set_input_delay -clock clk250 -clock_fall -min 0.10 [get_ports {data[*] edges[*]}]
set_input_delay -clock clk250 -clock_fall -max 1.00 [get_ports {data[*] edges[*]}]
