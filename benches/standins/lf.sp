* behavioural stand-in for lf: ideal C_int and a switch to vpreset
.subckt lf vdd vss vctrl vpreset preset presetb
cint vctrl vss {500f*cpass}
bswitch vctrl vpreset i={(v(vctrl)-v(vpreset))*1m*0.5*(1+tanh(30*(v(preset)-vdd/2)/vdd))}
.ends lf
