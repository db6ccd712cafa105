* Squaring gates: one shared crossing of the ring's slow edge on each side
.subckt sq vdd vss ring_p ring_n fb_p fb_n

* Each side inverts its own ring node, so fb_p has ring_n's polarity.
* fb_p feeds the mux, the PFD and the select counter's clock, so the slow edge is
* crossed here once and every gate behind it sees a sharp edge.
Nsq_p_up fb_p ring_p vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: fb edges of 6 to 9 ps (20-80%) at tt and ss where the ring nodes take 14 to 27 ps
Nsq_p_dn fb_p ring_p vss vss nmos_lvt l=20n nfin=5 $ equal to the n side, so both ring nodes see the same load
Nsq_n_up fb_n ring_n vdd vdd pmos_lvt l=20n nfin=4
Nsq_n_dn fb_n ring_n vss vss nmos_lvt l=20n nfin=5 $ 5 fins: fb_n's fall, the n side's injection edge, comes earlier and sharper (7.8 against 8.7 ps at tt), so both sides inject on the ring's rhythm at tt

* fb_n copies of the PFD's fb input and the counter's clock input on fb_p
Ndum_pfd_up dum_pfd fb_n vdd vdd pmos_lvt l=20n nfin=2 $ PFD input inverter
Ndum_pfd_dn dum_pfd fb_n vss vss nmos_lvt l=20n nfin=2
Ndum_cnt_up dum_cnt fb_n vdd vdd pmos_lvt l=20n nfin=2 $ counter clock inverter
Ndum_cnt_dn dum_cnt fb_n vss vss nmos_lvt l=20n nfin=1

* wire loads
Cw_dum_pfd dum_pfd vss {cwire*cpass}
Cw_dum_cnt dum_cnt vss {cwire*cpass}
.ends sq
