* pilqa top: quadrature LC oscillator, divider, PFD, pump and filter

.subckt pilqa vdd vss ref ck0 ck90 ck180 ck270 fb band0 band1 band2 cp_en hold bias_en vctrl

* bias
xbias vdd vss bias_en ib_core_i ib_core_q ib_div1 ib_div2 ib_dummy ib_dummy2 ib_cp vtail vmid vvar bias

* quadrature cores
* each coil's secondary drives the other core's split tails
* the I coil's secondary is the crossed one, because that leaves only Q lagging I stable
xcore_i vdd vss i_p i_n i_gp i_gn i_ct vctrl vvar band0 band1 band2 ib_core_i vco_core
xcore_q vdd vss q_p q_n q_gp q_gn q_ct vctrl vvar band0 band1 band2 ib_core_q vco_core
xcoil_i i_p i_n i_ct q_gn q_gp vtail coil
xcoil_q q_p q_n q_ct i_gp i_gn vtail coil

* clock buffers
xbuf0 vdd vss i_p i_n ck0 buffer
xbuf180 vdd vss i_n i_p ck180 buffer
xbuf90 vdd vss q_p q_n ck90 buffer
xbuf270 vdd vss q_n q_p ck270 buffer

* feedback divider
xdiv1 vdd vss ib_div1 i_p i_n div1_p div1_n cml_div2
xdummy vdd vss ib_dummy ib_dummy2 q_p q_n div_dummy
xdiv2 vdd vss ib_div2 div1_p div1_n div2_p div2_n cml_div2_slow
xconvert vdd vss div2_p div2_n clk8 cml2cmos
xdiv8 vdd vss clk8 fb tspc_div8

* detector, pump and filter
* frequency falls as vctrl rises, so up (fb late) drives the pump's sink and dn its source
xpfd vdd vss ref fb up upb dn dnb pfd
xcp vdd vss ib_cp dn dnb up upb cp_en hold vmid vcp cp
xfilter vss vcp vctrl loop_filter

.ends pilqa
