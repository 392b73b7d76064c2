// MASCAL real-number model: sources, from the project's root
// iverilog -g2012 -o X -c model/sources.f
model/mascal_model_params.sv
rtl/mascal_fsm.sv
model/mascal_opamp_model.sv
model/mascal_network_model.sv
model/mascal_latch_model.sv
model/mascal_channel_model.sv
model/mascal_model_tb.sv
