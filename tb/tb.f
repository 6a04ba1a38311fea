model/pilqa_model_pkg.sv
model/pilqa_pfd_model.sv
model/pilqa_pump_model.sv
model/pilqa_filter_model.sv
model/pilqa_osc_model.sv
model/pilqa_div_model.sv
model/pilqa_analog_model.sv
rtl/pilqa_sync.sv
rtl/pilqa_reset_sync.sv
rtl/pilqa_fb_counter.sv
rtl/pilqa_fb_edges.sv
rtl/pilqa_ref_watchdog.sv
rtl/pilqa_window.sv
rtl/pilqa_band_search.sv
rtl/pilqa_lock_detect.sv
rtl/pilqa_sequencer.sv
rtl/pilqa_regs.sv
rtl/pilqa_ctrl.sv
tb/pilqa_tb.sv
