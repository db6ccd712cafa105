* NAND-NAND injection mux, one per side
.subckt injmux vdd vss fb_p fb_n ref refb sel selb mux_p mux_n

* Every gate is at 20 nm. At 40 nm the mux took a seventh of the ring's period, and band 0 at
* vpreset at ss cleared N = 18's keep threshold by only 0.85% (5.25 GHz against 4.60 at 20 nm).

* p side
Nfbp_up1 fbsel_p fb_p vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins in every gate, so both paths see the same devices and loads
Nfbp_up2 fbsel_p selb vdd vdd pmos_lvt l=20n nfin=4
Nfbp_dn1 fbsel_p fb_p fbmid_p vss nmos_lvt l=20n nfin=4
Nfbp_dn2 fbmid_p selb vss vss nmos_lvt l=20n nfin=4
Nrfp_up1 refsel_p ref vdd vdd pmos_lvt l=20n nfin=4
Nrfp_up2 refsel_p sel vdd vdd pmos_lvt l=20n nfin=4
Nrfp_dn1 refsel_p ref rfmid_p vss nmos_lvt l=20n nfin=4
Nrfp_dn2 rfmid_p sel vss vss nmos_lvt l=20n nfin=4
Nout_p_up1 mux_p fbsel_p vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: drives the first stage's 18 input fins
Nout_p_up2 mux_p refsel_p vdd vdd pmos_lvt l=20n nfin=4
Nout_p_dn1 mux_p fbsel_p outmid_p vss nmos_lvt l=20n nfin=2 $ the stack is split in two with the inputs swapped, so neither input sits nearer the output
Nout_p_dn2 outmid_p refsel_p vss vss nmos_lvt l=20n nfin=2
Nout_p_dn3 mux_p refsel_p outalt_p vss nmos_lvt l=20n nfin=2
Nout_p_dn4 outalt_p fbsel_p vss vss nmos_lvt l=20n nfin=2

* n side
Nfbn_up1 fbsel_n fb_n vdd vdd pmos_lvt l=20n nfin=4
Nfbn_up2 fbsel_n selb vdd vdd pmos_lvt l=20n nfin=4
Nfbn_dn1 fbsel_n fb_n fbmid_n vss nmos_lvt l=20n nfin=4
Nfbn_dn2 fbmid_n selb vss vss nmos_lvt l=20n nfin=4
Nrfn_up1 refsel_n refb vdd vdd pmos_lvt l=20n nfin=4
Nrfn_up2 refsel_n sel vdd vdd pmos_lvt l=20n nfin=4
Nrfn_dn1 refsel_n refb rfmid_n vss nmos_lvt l=20n nfin=4
Nrfn_dn2 rfmid_n sel vss vss nmos_lvt l=20n nfin=4
Nout_n_up1 mux_n fbsel_n vdd vdd pmos_lvt l=20n nfin=4
Nout_n_up2 mux_n refsel_n vdd vdd pmos_lvt l=20n nfin=4
Nout_n_dn1 mux_n fbsel_n outmid_n vss nmos_lvt l=20n nfin=2
Nout_n_dn2 outmid_n refsel_n vss vss nmos_lvt l=20n nfin=2
Nout_n_dn3 mux_n refsel_n outalt_n vss nmos_lvt l=20n nfin=2
Nout_n_dn4 outalt_n fbsel_n vss vss nmos_lvt l=20n nfin=2

* mux_n copy of the select counter's mux input
* The counter's seven fins on mux_p sit in stacks and load it about like a 3+2 fin inverter. In
* balance runs with the mux at 40 nm, mux_n then switched within 0.05 ps of mux_p rising and 0.36 ps
* falling at tt, ss and ff. At tt a 4+3 fin inverter was 0.5 ps slow and a whole copy of the
* counter's gates (16 devices) 0.07 ps off.
Ndum_cnt_up dum_cnt mux_n vdd vdd pmos_lvt l=20n nfin=3
Ndum_cnt_dn dum_cnt mux_n vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw_fbsel_p fbsel_p vss {cwire*cpass}
Cw_fbmid_p fbmid_p vss {cwire*cpass}
Cw_refsel_p refsel_p vss {cwire*cpass}
Cw_rfmid_p rfmid_p vss {cwire*cpass}
Cw_outmid_p outmid_p vss {cwire*cpass}
Cw_outalt_p outalt_p vss {cwire*cpass}
Cw_fbsel_n fbsel_n vss {cwire*cpass}
Cw_fbmid_n fbmid_n vss {cwire*cpass}
Cw_refsel_n refsel_n vss {cwire*cpass}
Cw_rfmid_n rfmid_n vss {cwire*cpass}
Cw_outmid_n outmid_n vss {cwire*cpass}
Cw_outalt_n outalt_n vss {cwire*cpass}
Cw_dum_cnt dum_cnt vss {cwire*cpass}
.ends injmux
