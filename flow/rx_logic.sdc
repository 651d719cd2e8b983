# rx_logic constraints for the stock flow

set ::clock_tree_built [expr {[info exists ::clock_tree_built] && $::clock_tree_built}]

# The flow reads a copy of this file from its results, so it names the project's folder
if {[info exists ::env(KOSRIN_ROOT)]} {
  set constraints_folder $::env(KOSRIN_ROOT)/flow
} else {
  set constraints_folder [file dirname [file normalize [info script]]]
}

# Registers of the edge counters, which alone see the ring during band search
set counter_patterns {frequency.edge_counter.*}

# clocks
create_clock -name ref_clk -period 8.0 [get_ports ref_clk]
create_clock -name clk250 -period 3.7 [get_ports clk250]

# The edge counters run through START and BAND with the ring anywhere in its range, up to
# 800 MHz at the fast corner. Every other register on clk250 stays in reset until the band
# is chosen, so clk250_count times the counters only (exceptions below). The tree builder
# stops on two clocks at one port (CTS-0114), so clk250_count comes once the tree is built.
set ring_clocks {clk250}
if {$::clock_tree_built} {
  create_clock -name clk250_count -period 2.5 -add [get_ports clk250]
  lappend ring_clocks clk250_count
}

# clk125 clocks nothing inside the logic and only times rx_word at the port. A generated
# clock on the divider's own output crashes the tree builder, so it comes after the tree.
if {$::clock_tree_built} {
  create_generated_clock -name clk125 -source [get_ports clk250] -master_clock clk250 -divide_by 2 \
    [get_ports clk125]
}

# rx_word moves only on the clk250 edge where clk125 falls, half a word clock
# from its rising edge, so the hold check against the clk125 rise on the same
# clk250 edge is false and is moved back one word clock.
if {$::clock_tree_built} {
  set_multicycle_path -hold -end 1 -from [get_clocks clk250] -to [get_clocks clk125]
}

if {$::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

set_clock_uncertainty -setup 0.25 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]
set_clock_transition 0.15 [all_clocks]

# OpenSTA takes only one of -early and -late in a command
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
source $constraints_folder/interface.sdc
source /opt/signoff/sdc.tcl

set register_bus [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set register_out [get_ports {prdata[*] pready pslverr}]
set status [get_ports {ready locked failure[*] state[*]}]

set reference [at_mean_arrival ref_clk]
set_input_delay {*}$reference -max 2.0 $register_bus
set_input_delay {*}$reference -min 0.1 $register_bus
set_output_delay {*}$reference -max 2.0 [concat $register_out $status]
set_output_delay {*}$reference -min 0.0 [concat $register_out $status]

# The codes to the slice set current switches in its bias and CTLE, which no clock captures,
# so each is timed against the clock that launches it and must reach its switches within a
# cycle of it. The 0.5 ns outside the logic is a budget for about 100 um of wire to the slice
# (15 fF at 0.15 fF/um) and the switches' gates and inverters. The DAC's own settling is not in
# it: the fine DAC's bias node takes about 10 ns after a 16-code step, longer than any cycle,
# and the loop sees that as part of the ring's response. fine and boost come from clk250
# registers in mission mode and from ref_clk registers (overrides, searches, start codes)
# otherwise, so they carry a budget against each. band and start come from ref_clk only.
set ring_codes [get_ports {fine[*] boost[*]}]
set ring_side [at_mean_arrival clk250]
set_output_delay {*}$ring_side -max 0.5 $ring_codes
set_output_delay {*}$ring_side -min 0.0 $ring_codes
set_output_delay {*}$reference -max 0.5 -add_delay [get_ports {band[*] fine[*] boost[*] start}]
set_output_delay {*}$reference -min 0.0 -add_delay [get_ports {band[*] fine[*] boost[*] start}]

# A code launched by one clock is held at the switches against that clock alone, because no
# register captures it on the other side
set_false_path -from [get_clocks ref_clk] -through $ring_codes -to [get_clocks clk250]
set_false_path -from [get_clocks clk250] -through $ring_codes -to [get_clocks ref_clk]

# rx_word counts from the clk125 port, a forwarded clock, once it exists
if {$::clock_tree_built} {
  set word_clock {-clock clk125}
} else {
  set word_clock [at_mean_arrival clk250]
}
set_output_delay {*}$word_clock -max 1.0 [get_ports {rx_word[*]}]
set_output_delay {*}$word_clock -min 0.0 [get_ports {rx_word[*]}]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [concat $register_bus [get_ports rst_n]]
set_load 0.010 [all_outputs]

# exceptions
set counter_registers [get_cells $counter_patterns]
set counter_names [lmap cell $counter_registers {get_full_name $cell}]
set ring_registers [lmap cell [all_registers -clock clk250] {
  if {[get_full_name $cell] in $counter_names} continue
  set cell
}]

# clk250 and clk250_count are the one ring clock in two modes, never both at once, so no
# path runs between them
if {$::clock_tree_built} {
  set_false_path -from [get_clocks clk250_count] -to [get_clocks clk250]
  set_false_path -from [get_clocks clk250] -to [get_clocks clk250_count]

  # The mission registers are held in reset until the clock monitor has counted the ring
  # below 540 MHz in CDR lock, and a monitor window above it ends the training, so
  # nothing that clk250_count launches from them or captures in them is real
  set ring_outputs [get_pins -of_objects $ring_registers -filter "direction == output"]
  set_false_path -from [get_clocks clk250_count] -through $ring_outputs
  set_false_path -from [get_clocks clk250_count] -to $ring_registers

  # The counters take nothing from ref_clk but the release of their reset synchronisers,
  # a register of the detector's own whose path the crossing bound below times at the
  # mission clock, so every other ref_clk path that clk250_count captures ends in a
  # mission register
  set_false_path -from [get_clocks ref_clk] -to [get_clocks clk250_count]
}

# Crossings between ref_clk and the ring go through synchronisers, Gray counts or a held
# word, so only the data path's length is bounded. The Gray counts must settle within one
# count, the rest within one mission cycle.
set_max_delay 3.7 -ignore_clock_latency -from [get_clocks ref_clk] -to [get_clocks clk250]
set_max_delay 3.7 -ignore_clock_latency -from [get_clocks clk250] -to [get_clocks ref_clk]
set_max_delay 2.5 -ignore_clock_latency -from $counter_registers -to [get_clocks ref_clk]
set_false_path -hold -from [get_clocks ref_clk] -to [get_clocks clk250]
set_false_path -hold -from [get_clocks $ring_clocks] -to [get_clocks ref_clk]

# rst_n is asserted asynchronously and released through a synchroniser in each domain
set_max_delay 3.7 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
