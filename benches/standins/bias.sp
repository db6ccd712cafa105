* behavioural stand-in for bias: 8 uA into ibias and vpreset at 0.6 V scaled with vdd
.subckt bias vdd vss enb ibias vpreset
ibias vdd ibias 8u
bpreset vpreset vss v={0.6*vdd/0.7}
.ends bias
