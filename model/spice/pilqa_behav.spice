* pilqa with behavioural oscillator and divider, for the settling run of the two-run form

.subckt pilqa_behav vdd vss ref ck0 ck90 ck180 ck270 fb band0 band1 band2 cp_en hold bias_en vctrl

xbias vdd vss bias_en ib_core_i ib_core_q ib_div1 ib_div2 ib_dummy ib_cp vtail vmid vvar bias
rcore_i ib_core_i vss 12k
rcore_q ib_core_q vss 12k
rdiv1 ib_div1 vss 12k
rdiv2 ib_div2 vss 12k
rdummy ib_dummy vss 12k

xoscillator vdd vss i_p i_n q_p q_n vctrl band0 band1 band2 vco_behav

xbuf0 vdd vss i_p i_n ck0 buffer
xbuf180 vdd vss i_n i_p ck180 buffer
xbuf90 vdd vss q_p q_n ck90 buffer
xbuf270 vdd vss q_n q_p ck270 buffer

xdivider vdd vss i_p i_n fb div_behav

xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss ib_cp dn dnb up upb cp_en hold vmid vcp cp
xfilter vss vcp vctrl loop_filter

.ends pilqa_behav
