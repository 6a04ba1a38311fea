* dummy divider chain on the Q tank
.subckt div_dummy vdd vss ib1 ib2 inp inn

* the Q tank carries a copy of the I tank's whole divider chain, because a replica of the first stage's clock
* input trimmed at tt left Q about 1 degree off quadrature at ff
xfirst vdd vss ib1 inp inn first_p first_n cml_div2 $ copy of xdiv1, so the clock input load follows it over corners
xsecond vdd vss ib2 first_p first_n second_p second_n cml_div2_slow $ copy of xdiv2, the load that xdiv1's outputs switch
* the converter's input, a few fF behind 50 fF couplings, is left off the second stage's outputs
.ends div_dummy
