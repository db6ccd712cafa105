* behavioural stand-in for pfd, used only while the loop is closed block by block
.subckt pfd vdd vss ref fb gate en up upb dn dnb early
aadc [ref fb gate en] [dref dfb dgate den] adc
aone one pull
afbg [dfb dgate] dfbg and2
aboth [dup ddn] dboth and2
aoff den doff inv
arst [dboth doff] drst or2
aup one dref zero drst dup dupn dff
adn one dfbg zero drst ddn ddnn dff
aearly dfbg dref zero zero dearly dearlyn dff
azero zero down
adac [dup dupn ddn ddnn dearly] [up upb dn dnb early] dac
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=8p t_fall=8p)
.model pull d_pullup
.model down d_pulldown
.model and2 d_and(rise_delay=1p fall_delay=1p)
.model or2 d_or(rise_delay=20p fall_delay=1p)
.model inv d_inverter(rise_delay=1p fall_delay=1p)
.model dff d_dff(clk_delay=2p set_delay=1p reset_delay=1p)
.ends pfd
