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
tb/pilqa_reset_tb.sv
