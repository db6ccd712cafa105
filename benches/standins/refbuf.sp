* behavioural stand-in for refbuf: ideal comparators with 15 ps edges
.subckt refbuf vdd vss ref_in ref refb clk_ref
bref rawp vss v={vdd*0.5*(1+tanh(40*(v(ref_in)-vdd/2)/vdd))}
brefb rawn vss v={vdd*0.5*(1-tanh(40*(v(ref_in)-vdd/2)/vdd))}
rp rawp ref 1k
cp ref vss 5f
rn rawn refb 1k
cn refb vss 5f
bclk clk_ref vss v={v(ref)}
.ends refbuf
