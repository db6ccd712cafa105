* behavioural stand-in for outbuf: an ideal buffer
.subckt outbuf vdd vss in out
bout raw vss v={vdd*0.5*(1+tanh(40*(v(in)-vdd/2)/vdd))}
rout raw out 500
.ends outbuf
