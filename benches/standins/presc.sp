* behavioural stand-in for presc: an ideal divide by 8
.subckt presc vdd vss clk rstb out
aadc [clk] [dclk] adc
adiv dclk dout div8
adac [dout] [out] dac
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model div8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=1p fall_delay=1p)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.ends presc
