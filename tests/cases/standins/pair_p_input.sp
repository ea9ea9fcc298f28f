* Stand-in for pair_p_input

* Side A sees its gate at V(GA) + gate_shift, so the two drain currents
* are equal at V(GA) - V(GB) = -gate_shift
.subckt pair_p_input ga gb da db s vdd
vshift gate_a ga {gate_shift}
gside_a s da s gate_a 1m
gside_b s db s gb 1m
.ends
