* behavioural view of the two oscillator cores with their coils

.subckt vco_behav vdd vss i_p i_n q_p q_n vctrl band0 band1 band2
+ f_top=3.55e9 band_step=0.02 kvco=-350e6 v_center=0.85 amplitude=0.5

* frequency in GHz from code and vctrl
bcode code vss v = (v(band0,vss) > 0.9 ? 1 : 0) + (v(band1,vss) > 0.9 ? 2 : 0) + (v(band2,vss) > 0.9 ? 4 : 0)
bfreq freq vss v = 1e-9 * (f_top * (1 - band_step * v(code,vss)) + kvco * (v(vctrl,vss) - v_center))

* phase in cycles
aphase freq phase integrator
.model integrator int(in_offset=0 gain=1e9 out_lower_limit=-1e12 out_upper_limit=1e12 limit_range=1e-6 out_ic=0)

* tank voltages, Q a quarter period behind I
bip i_p vss v = v(vdd,vss) + amplitude * sin(2 * pi * v(phase,vss))
bin i_n vss v = v(vdd,vss) - amplitude * sin(2 * pi * v(phase,vss))
bqp q_p vss v = v(vdd,vss) + amplitude * sin(2 * pi * (v(phase,vss) - 0.25))
bqn q_n vss v = v(vdd,vss) - amplitude * sin(2 * pi * (v(phase,vss) - 0.25))
.ends vco_behav
