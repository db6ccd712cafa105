* behavioural stand-in for cp: 65 uA into or out of vctrl while up or dn is high
.subckt cp vdd vss up upb dn dnb vctrl ibias t0 t1 t2 t3 t4
bpump vss vctrl i={65u*(0.5*(1+tanh(30*(v(up)-vdd/2)/vdd)) - 0.5*(1+tanh(30*(v(dn)-vdd/2)/vdd)))}
rbias ibias vss 100k
.ends cp
