* Squaring gates: one shared crossing of the ring's slow edge on each side
.subckt sq vdd vss ring_p ring_n fb_p fb_n

* Each side inverts its own ring node, so fb_p has ring_n's polarity.
* fb_p feeds the mux, the PFD and the select counter's clock, so the slow edge is
* crossed here once and every gate behind it sees a sharp edge.
* 4+5 fins: the injected edges' p-n skew less the free-running one came to 0.93, 2.75 and -1.65 ps at
* tt, ss and ff in balance runs, the middle of the choices tried (4+4, 4+5, 4+6)
Nsq_p_up fb_p ring_p vdd vdd pmos_lvt l=20n nfin=4 $ sharp fb edges from ring nodes that take 14 to 27 ps (20-80%)
Nsq_p_dn fb_p ring_p vss vss nmos_lvt l=20n nfin=5
Nsq_n_up fb_n ring_n vdd vdd pmos_lvt l=20n nfin=4 $ equal to the p side, so both ring nodes see the same load
Nsq_n_dn fb_n ring_n vss vss nmos_lvt l=20n nfin=5

* fb_n copies of the PFD's fb input and the counter's clock input on fb_p
* Each copy drives the gate load of its fan-out, so its drain swings as fast as the real one and
* fb_n's edges match fb_p's (6.21 against 6.46 ps rising at tt without them). The fan-out gates have
* source and drain on their rail, since a bare inverter into a wire load made the time step collapse
* at ff.
Ndum_pfd_up dum_pfd fb_n vdd vdd pmos_lvt l=20n nfin=2 $ PFD input inverter
Ndum_pfd_dn dum_pfd fb_n vss vss nmos_lvt l=20n nfin=2
Ndum_pfd2_up vdd dum_pfd vdd vdd pmos_lvt l=20n nfin=2 $ its second inverter
Ndum_pfd2_dn vss dum_pfd vss vss nmos_lvt l=20n nfin=2
Ndum_cnt_up dum_cnt fb_n vdd vdd pmos_lvt l=20n nfin=2 $ counter clock inverter
Ndum_cnt_dn dum_cnt fb_n vss vss nmos_lvt l=20n nfin=1
Ndum_clock_up vdd dum_cnt vdd vdd pmos_lvt l=20n nfin=4 $ the counter clock's ten gate fins
Ndum_clock_dn vss dum_cnt vss vss nmos_lvt l=20n nfin=6
* The inj_en latch's clocked PMOS sits between two low nodes while injection is on, so its copy has
* source and drain on vss.
Ndum_lat vss fb_n vss vdd pmos_lvt l=20n nfin=1

* wire loads
Cw_dum_pfd dum_pfd vss {cwire*cpass}
Cw_dum_cnt dum_cnt vss {cwire*cpass}
.ends sq
