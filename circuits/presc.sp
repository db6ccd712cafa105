* Divide-by-8 TSPC prescaler for the frequency monitor
.subckt presc vdd vss clk rstb out

* input buffer
Nbuf_dn clkb clk vss vss nmos_lvt l=20n nfin=2 $ 2 fins: one unit inverter on the ring node
Nbuf_up clkb clk vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: matches the unit inverter

* reset
Nrst_dn rst rstb vss vss nmos_lvt l=20n nfin=1 $ 1 fin: static net, drives six small gates
Nrst_up rst rstb vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static net

* dividers
xdiv1 vdd vss clkb rst q1 presc_div2 nf=2
xdiv2 vdd vss q1 rst q2 presc_div2 nf=1
xdiv3 vdd vss q2 rst q3 presc_div2 nf=1

* output
Nout_dn out q3 vss vss nmos_lvt l=20n nfin=2 $ 2 fins: one logic input plus routing
Nout_up out q3 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: matches the pull-down

* wire loads
Cw_clkb clkb vss {cwire*cpass}
Cw_rst rst vss {cwire*cpass}
Cw_q1 q1 vss {cwire*cpass}
Cw_q2 q2 vss {cwire*cpass}
Cw_q3 q3 vss {cwire*cpass}
.ends presc

* TSPC toggle stage: q inverts on every rising ck.
* rst pulls b low and cuts its precharge, so q goes high even with the clock stopped.
.subckt presc_div2 vdd vss ck rst q nf=2
Nin_up1 s1 q vdd vdd pmos_lvt l=20n nfin={nf} $ nf = 2 in the first stage for 7 GHz at ff, 1 further down where the clock is slower
Nin_up2 a ck s1 vdd pmos_lvt l=20n nfin={nf}
Nin_dn a q vss vss nmos_lvt l=20n nfin={nf}
Npre_rst pre rst vdd vdd pmos_lvt l=20n nfin={nf} $ same as the precharge device so it adds little delay
Npre_up b ck pre vdd pmos_lvt l=20n nfin={nf}
Neval_dn1 b a eval vss nmos_lvt l=20n nfin={nf}
Neval_dn2 eval ck vss vss nmos_lvt l=20n nfin={nf}
Nclr_dn b rst vss vss nmos_lvt l=20n nfin=1 $ 1 fin: only has to hold b while the precharge is cut
Nq_up q b vdd vdd pmos_lvt l=20n nfin={nf}
Nq_dn1 q ck hold vss nmos_lvt l=20n nfin={nf}
Nq_dn2 hold b vss vss nmos_lvt l=20n nfin={nf}

* wire loads
Cw_s1 s1 vss {cwire*cpass}
Cw_a a vss {cwire*cpass}
Cw_pre pre vss {cwire*cpass}
Cw_b b vss {cwire*cpass}
Cw_eval eval vss {cwire*cpass}
Cw_hold hold vss {cwire*cpass}
.ends presc_div2
