// lunaquad real-number model, paths from the checkout root
model/lunaquad_model_pkg.sv
model/lunaquad_bias.sv
model/lunaquad_pfd.sv
model/lunaquad_charge_pump.sv
model/lunaquad_cmfb.sv
model/lunaquad_loop_filter.sv
model/lunaquad_ring.sv
model/lunaquad_analog.sv
rtl/lunaquad_sync.sv
rtl/lunaquad_reset_sync.sv
rtl/lunaquad_registers.sv
rtl/lunaquad_fb_counter.sv
rtl/lunaquad_lock_detect.sv
rtl/lunaquad_gain_trim.sv
rtl/lunaquad_sequencer.sv
rtl/lunaquad_control.sv
model/lunaquad_model.sv
