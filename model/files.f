model/model_pkg.sv
model/transmitter.sv
model/channel_ctle.sv
model/delay_line.sv
model/ring.sv
model/samplers.sv
model/deserializer.sv
model/rx_slice_model.sv
