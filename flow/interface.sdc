# Slice interface: data and edges from the deserializer, timed on the mission clock

# The budgets come from the deserializer timing deck at every corner and both temperature ends
# (schematic, ring at 540 MHz, 20 fF a pin): changes from 0.205 to 0.530 ns after the fall of
# clk250, 20 to 80 % edges of 0.077 to 0.190 ns. Each is widened by 0.1 ns, and each slew by
# 0.05 ns, to cover the deserializer's wiring, which is estimated and not yet extracted.

# The deck loads every output with 20 fF: up to 5 fF inside the logic (its port buffer,
# sky130_fd_sc_hd__buf_4 at 2.4 fF, and the wire to it) and 100 um of wire from the slice at
# 0.15 fF/um.
set_max_capacitance 0.005 [get_ports {data[*] edges[*]}]
set_input_transition -min 0.03 [get_ports {data[*] edges[*]}]
set_input_transition -max 0.24 [get_ports {data[*] edges[*]}]

# The slice launches data and edges from the same clk250 pin that feeds the logic's port, so the
# delays count from the clock at the port and not from its mean arrival at the registers.
set_input_delay -clock clk250 -clock_fall -min 0.10 [get_ports {data[*] edges[*]}]
set_input_delay -clock clk250 -clock_fall -max 0.63 [get_ports {data[*] edges[*]}]
