* behavioural view of the divider chain, tank to FB

.subckt div_behav vdd vss inp inn fb delay=150e-12
bdiff diff vss v = v(inp,inn)
aslice [diff] [tank_bit] slicer
.model slicer adc_bridge(in_low=0 in_high=0 rise_delay=1e-12 fall_delay=1e-12)
adivide tank_bit fb_bit divide32
.model divide32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay={delay} fall_delay={delay})
aout [fb_bit] [fb_level] driver
.model driver dac_bridge(out_low=0 out_high=1 t_rise=50e-12 t_fall=50e-12)
bout fb_raw vss v = v(vdd,vss) * v(fb_level,vss)
rout fb_raw fb 1k
cout fb vss 20f
.ends div_behav
