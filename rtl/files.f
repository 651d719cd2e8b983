rtl/synchronizer.sv
rtl/gearbox.sv
rtl/edge_counter.sv
rtl/freq_detector.sv
rtl/pair_accumulator.sv
rtl/bb_loop.sv
rtl/ctle_search.sv
rtl/prbs_gen.sv
rtl/prbs_check.sv
rtl/registers.sv
rtl/sequencer.sv
rtl/rx_logic.sv
