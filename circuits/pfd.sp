* Gated tri-state PFD with delayed reset and a mutex arbiter for early
.subckt pfd vdd vss ref fb gate en up upb dn dnb early

* input buffers
* fb is the ring's squared node, which also closes the ring through the mux. The gating NAND's
* input load changes with gate, which moved fb_p's edge by 0.4 ps in the first half-period after
* injection at tt, so fb and ref each enter through an inverter pair that always switches.
Nib1_up_p ref_i ref vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: the load that the squaring gate's dummy copies
Nib1_up_n ref_i ref vss vss nmos_lvt l=20n nfin=2 $ 2 fins: the load that the squaring gate's dummy copies
Nib2_up_p ref_d ref_i vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives one NAND pin
Nib2_up_n ref_d ref_i vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives one NAND pin
Nib1_dn_p fb_i fb vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the ref side
Nib1_dn_n fb_i fb vss vss nmos_lvt l=20n nfin=2 $ mirror of the ref side
Nib2_dn_p fb_d fb_i vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the ref side
Nib2_dn_n fb_d fb_i vss vss nmos_lvt l=20n nfin=2 $ mirror of the ref side

* clock gating
* ref and fb see the same NAND pin, so both paths match
Nin_up_p clkb_up ref_d vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: one inverter's input load
Nin_up_q clkb_up vdd vdd vdd pmos_lvt l=20n nfin=2 $ matches the gate pin of the fb side
Nin_up_n clkb_up ref_d in_up vss nmos_lvt l=20n nfin=2 $ 2 fins: one inverter's input load
Nin_up_s in_up vdd vss vss nmos_lvt l=20n nfin=2 $ matches the gate pin of the fb side
Nin_dn_p clkb_dn fb_d vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: one inverter's input load
Nin_dn_q clkb_dn gate vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: gate arrives early, speed is not needed
Nin_dn_n clkb_dn fb_d in_dn vss nmos_lvt l=20n nfin=2 $ 2 fins: one inverter's input load
Nin_dn_s in_dn gate vss vss nmos_lvt l=20n nfin=2 $ 2 fins: series partner of the fb device
Nck_up_p clk_up clkb_up vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives four flop gates
Nck_up_n clk_up clkb_up vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives four flop gates
Nck_dn_p clk_dn clkb_dn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives four flop gates
Nck_dn_n clk_dn clkb_dn vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives four flop gates

* up flop: master loads a one while the clock is low
Nup_pre m1_up clk_up vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only charges m1 while the clock is low
Nup_mb_p1 mb_up m1_up vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives the slave pass gate
Nup_mb_p2 mb_up rstb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: reset must raise mb within one gate delay
Nup_mb_n1 mb_up m1_up mb_x_up vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down
Nup_mb_n2 mb_x_up rstb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down
Nup_fb_p1 fbm_x_up mb_up vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nup_fb_p2 m1_up clkb_up fbm_x_up vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Nup_fb_n1 m1_up clk_up fbm_y_up vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, pulls m1 low on reset
Nup_fb_n2 fbm_y_up mb_up vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, pulls m1 low on reset

* up flop: slave passes mb while the clock is high
Nup_tg_n s1_up clk_up mb_up vss nmos_lvt l=20n nfin=2 $ 2 fins: sets the clock-to-output delay
Nup_tg_p s1_up clkb_up mb_up vdd pmos_lvt l=20n nfin=2 $ 2 fins: sets the clock-to-output delay
Nup_hold_n s1_up clkb_up upb vss nmos_lvt l=20n nfin=1 $ 1 fin: holds s1 while the clock is low
Nup_hold_p s1_up clk_up upb vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds s1 while the clock is low
Nup_q_p1 q_x_up s1_up vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: stacked pull-up drives the pump switch and the arbiter
Nup_q_p2 up rst q_x_up vdd pmos_lvt l=20n nfin=4 $ 4 fins: stacked pull-up drives the pump switch and the arbiter
Nup_q_n1 up s1_up vss vss nmos_lvt l=20n nfin=2 $ 2 fins: pull-down
Nup_q_n2 up rst vss vss nmos_lvt l=20n nfin=2 $ 2 fins: reset pull-down
Nup_b_p upb up vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives one pump switch
Nup_b_n upb up vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives one pump switch

* dn flop: master loads a one while the clock is low
Ndn_pre m1_dn clk_dn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only charges m1 while the clock is low
Ndn_mb_p1 mb_dn m1_dn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: drives the slave pass gate
Ndn_mb_p2 mb_dn rstb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: reset must raise mb within one gate delay
Ndn_mb_n1 mb_dn m1_dn mb_x_dn vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down
Ndn_mb_n2 mb_x_dn rstb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down
Ndn_fb_p1 fbm_x_dn mb_dn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Ndn_fb_p2 m1_dn clkb_dn fbm_x_dn vdd pmos_lvt l=20n nfin=1 $ 1 fin: keeper only
Ndn_fb_n1 m1_dn clk_dn fbm_y_dn vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, pulls m1 low on reset
Ndn_fb_n2 fbm_y_dn mb_dn vss vss nmos_lvt l=20n nfin=1 $ 1 fin: keeper, pulls m1 low on reset

* dn flop: slave passes mb while the clock is high
Ndn_tg_n s1_dn clk_dn mb_dn vss nmos_lvt l=20n nfin=2 $ 2 fins: sets the clock-to-output delay
Ndn_tg_p s1_dn clkb_dn mb_dn vdd pmos_lvt l=20n nfin=2 $ 2 fins: sets the clock-to-output delay
Ndn_hold_n s1_dn clkb_dn dnb vss nmos_lvt l=20n nfin=1 $ 1 fin: holds s1 while the clock is low
Ndn_hold_p s1_dn clk_dn dnb vdd pmos_lvt l=20n nfin=1 $ 1 fin: holds s1 while the clock is low
Ndn_q_p1 q_x_dn s1_dn vdd vdd pmos_lvt l=20n nfin=4 $ 4 fins: stacked pull-up drives the pump switch and the arbiter
Ndn_q_p2 dn rst q_x_dn vdd pmos_lvt l=20n nfin=4 $ 4 fins: stacked pull-up drives the pump switch and the arbiter
Ndn_q_n1 dn s1_dn vss vss nmos_lvt l=20n nfin=2 $ 2 fins: pull-down
Ndn_q_n2 dn rst vss vss nmos_lvt l=20n nfin=2 $ 2 fins: reset pull-down
Ndn_b_p dnb dn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives one pump switch
Ndn_b_n dnb dn vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives one pump switch

* reset: both outputs high or en low
Nx_p1 both_b up vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: reset loop sets the 20 ps overlap
Nx_p2 both_b dn vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: reset loop sets the 20 ps overlap
Nx_n1 both_b up both_x vss nmos_lvt l=20n nfin=2 $ 2 fins: reset loop sets the 20 ps overlap
Nx_n2 both_x dn vss vss nmos_lvt l=20n nfin=2 $ 2 fins: reset loop sets the 20 ps overlap
Nr_p1 rst both_b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives both output stages
Nr_p2 rst en vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: static enable
Nr_n1 rst both_b rst_x vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down
Nr_n2 rst_x en vss vss nmos_lvt l=20n nfin=2 $ 2 fins: stacked pull-down
Nrb_p rstb rst vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives both masters
Nrb_n rstb rst vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives both masters

* mutex on the gated clocks
* The mutex sees the clock edges themselves, and both NANDs take them on the same pin, so the decision has no
* built-in offset. The up and dn pulses last only the reset time, too short to resolve a few ps at ss.
Nmx_a_p1 win_up clk_up vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: light load on the clock
Nmx_a_p2 win_up win_dn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: cross-coupled
Nmx_a_n1 win_up clk_up mx_a vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on the clock
Nmx_a_n2 mx_a win_dn vss vss nmos_lvt l=20n nfin=1 $ 1 fin: cross-coupled
Nmx_b_p1 win_dn clk_dn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: light load on the clock
Nmx_b_p2 win_dn win_up vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: cross-coupled
Nmx_b_n1 win_dn clk_dn mx_b vss nmos_lvt l=20n nfin=1 $ 1 fin: light load on the clock
Nmx_b_n2 mx_b win_up vss vss nmos_lvt l=20n nfin=1 $ 1 fin: cross-coupled

* mutex outputs buffered
* The latch's input devices load the mutex by an amount that depends on the decision it holds, which
* gave the arbiter 1 ps of offset at ss. Both mutex outputs are high before every decision, so these
* inverters load them equally whatever the latch holds.
Nbuf_up_p1 wb_up win_up vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: same load as the mutex's own gates
Nbuf_up_n1 wb_up win_up vss vss nmos_lvt l=20n nfin=1 $ 1 fin: same load as the mutex's own gates
Nbuf_up_p2 lat_up wb_up vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the latch inputs
Nbuf_up_n2 lat_up wb_up vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the latch inputs
Nbuf_dn_p1 wb_dn win_dn vdd vdd pmos_lvt l=20n nfin=1 $ mirror of the up side
Nbuf_dn_n1 wb_dn win_dn vss vss nmos_lvt l=20n nfin=1 $ mirror of the up side
Nbuf_dn_p2 lat_dn wb_dn vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the up side
Nbuf_dn_n2 lat_dn wb_dn vss vss nmos_lvt l=20n nfin=2 $ mirror of the up side

* decision window: both clocks high
Nwin_p1 window_b clk_up vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only opens the latch
Nwin_p2 window_b clk_dn vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: only opens the latch
Nwin_n1 window_b clk_up win_x vss nmos_lvt l=20n nfin=1 $ 1 fin: only opens the latch
Nwin_n2 win_x clk_dn vss vss nmos_lvt l=20n nfin=1 $ 1 fin: only opens the latch

* decision latch, follows the mutex while the window is open
Nla_p1 early early_b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the logic input
Nla_p2 early lat_dn la_y vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the logic input
Nla_p3 la_y window_b vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the logic input
Nla_n1 early lat_dn la_x vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the logic input
Nla_n2 early window_b la_x vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the logic input
Nla_n3 la_x early_b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: drives the logic input
Nlb_p1 early_b early vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the early side
Nlb_p2 early_b lat_up lb_y vdd pmos_lvt l=20n nfin=2 $ mirror of the early side
Nlb_p3 lb_y window_b vdd vdd pmos_lvt l=20n nfin=2 $ mirror of the early side
Nlb_n1 early_b lat_up lb_x vss nmos_lvt l=20n nfin=2 $ mirror of the early side
Nlb_n2 early_b window_b lb_x vss nmos_lvt l=20n nfin=2 $ mirror of the early side
Nlb_n3 lb_x early vss vss nmos_lvt l=20n nfin=2 $ mirror of the early side

* wire loads
Cw_ref_i ref_i vss {cwire*cpass}
Cw_ref_d ref_d vss {cwire*cpass}
Cw_fb_i fb_i vss {cwire*cpass}
Cw_fb_d fb_d vss {cwire*cpass}
Cw_clkb_up clkb_up vss {cwire*cpass}
Cw_in_up in_up vss {cwire*cpass}
Cw_clkb_dn clkb_dn vss {cwire*cpass}
Cw_in_dn in_dn vss {cwire*cpass}
Cw_clk_up clk_up vss {cwire*cpass}
Cw_clk_dn clk_dn vss {cwire*cpass}
Cw_m1_up m1_up vss {cwire*cpass}
Cw_mb_up mb_up vss {cwire*cpass}
Cw_rstb rstb vss {cwire*cpass}
Cw_mb_x_up mb_x_up vss {cwire*cpass}
Cw_fbm_x_up fbm_x_up vss {cwire*cpass}
Cw_fbm_y_up fbm_y_up vss {cwire*cpass}
Cw_s1_up s1_up vss {cwire*cpass}
Cw_q_x_up q_x_up vss {cwire*cpass}
Cw_rst rst vss {cwire*cpass}
Cw_m1_dn m1_dn vss {cwire*cpass}
Cw_mb_dn mb_dn vss {cwire*cpass}
Cw_mb_x_dn mb_x_dn vss {cwire*cpass}
Cw_fbm_x_dn fbm_x_dn vss {cwire*cpass}
Cw_fbm_y_dn fbm_y_dn vss {cwire*cpass}
Cw_s1_dn s1_dn vss {cwire*cpass}
Cw_q_x_dn q_x_dn vss {cwire*cpass}
Cw_both_b both_b vss {cwire*cpass}
Cw_both_x both_x vss {cwire*cpass}
Cw_rst_x rst_x vss {cwire*cpass}
Cw_win_up win_up vss {cwire*cpass}
Cw_win_dn win_dn vss {cwire*cpass}
Cw_mx_a mx_a vss {cwire*cpass}
Cw_mx_b mx_b vss {cwire*cpass}
Cw_window_b window_b vss {cwire*cpass}
Cw_win_x win_x vss {cwire*cpass}
Cw_early_b early_b vss {cwire*cpass}
Cw_la_y la_y vss {cwire*cpass}
Cw_la_x la_x vss {cwire*cpass}
Cw_lb_y lb_y vss {cwire*cpass}
Cw_lb_x lb_x vss {cwire*cpass}
Cw_wb_up wb_up vss {cwire*cpass}
Cw_wb_dn wb_dn vss {cwire*cpass}
Cw_lat_up lat_up vss {cwire*cpass}
Cw_lat_dn lat_dn vss {cwire*cpass}
.ends pfd
