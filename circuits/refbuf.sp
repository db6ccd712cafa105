* Reference buffer: ref and refb through matched paths, early-select window, logic clock
.subckt refbuf vdd vss ref_in ref refb clk_ref iramp n0 n1 n4 pre

* The rising reference edge waits on a ramp charged by copies of the pump's reference current, so
* ref and refb rise about half an output period after ref_in. pre is high over that wait and lets the
* select counter end a late ring's last high phase before the injected edge (see selcnt). The ramp's
* current and capacitor are of the same kinds as C_sc's charge, so the wait stays near 0.5 T_out at
* every corner, and the N bits switch in capacitance to keep it proportional to the period.

* input
Nin_dn in_b ref_in vss vss nmos_lvt l=20n nfin=4 $ 4 fins: the ramp switches, its reset and the pre gate
Nin_up in_b ref_in vdd vdd pmos_lvt l=20n nfin=4

* ramp current from the bias through a full pass gate while ref_in is high. An NMOS alone stops the
* ramp near vdd less a threshold and leaves the crossing inverter drawing current for the rest of the
* high phase.
Nin2_dn in_a in_b vss vss nmos_lvt l=20n nfin=2
Nin2_up in_a in_b vdd vdd pmos_lvt l=20n nfin=2
Nramp_on_n iramp in_a ramp vss nmos_lvt l=20n nfin=4
Nramp_on_p ramp in_b iramp vdd pmos_lvt l=20n nfin=4
Nramp_reset ramp in_b vss vss nmos_lvt l=20n nfin=4 $ 4 fins: ref falls about as soon after ref_in as before the ramp

* ramp capacitance, 3.5 fF at N = 18 scaled as 18/N (n4 low: N = 14, 15; n1 low: 16, 17; n0 low: 14, 16, 18)
Cramp ramp vss {3.23f*cpass}
Nbit4_up n4b n4 vdd vdd pmos_lvt l=20n nfin=1 $ static inverters: single fins
Nbit4_dn n4b n4 vss vss nmos_lvt l=20n nfin=1
Nbit1_up n1b n1 vdd vdd pmos_lvt l=20n nfin=1
Nbit1_dn n1b n1 vss vss nmos_lvt l=20n nfin=1
Nbit0_up n0b n0 vdd vdd pmos_lvt l=20n nfin=1
Nbit0_dn n0b n0 vss vss nmos_lvt l=20n nfin=1
Cramp4 ramp plate4 {0.97f*cpass}
Cramp1 ramp plate1 {0.48f*cpass}
Cramp0 ramp plate0 {0.27f*cpass}
Nsw4 plate4 n4b vss vss nmos_lvt l=20n nfin=2 $ plate switched to vss: the switch conducts at full gate drive over the whole ramp
Nsw1 plate1 n1b vss vss nmos_lvt l=20n nfin=2
Nsw0 plate0 n0b vss vss nmos_lvt l=20n nfin=2

* ramp crossing, squared by three inverters so that the pass gate and its aligners see a sharp
* edge, and the window from ref_in's rise to it
Nlate1_dn late_a ramp vss vss nmos_lvt l=20n nfin=1 $ 1 fin: little fixed load on the ramp
Nlate1_up late_a ramp vdd vdd pmos_lvt l=20n nfin=1
Nlate2_dn late late_a vss vss nmos_lvt l=20n nfin=2
Nlate2_up late late_a vdd vdd pmos_lvt l=20n nfin=2
Nlate3_dn late_b late vss vss nmos_lvt l=20n nfin=4 $ 4 fins: drives the pass gate and the split inverter as in_b did
Nlate3_up late_b late vdd vdd pmos_lvt l=20n nfin=4
Npre_p1 pre_x in_b vdd vdd pmos_lvt l=20n nfin=2 $ NOR of in_b and late
Npre_p2 pre late pre_x vdd pmos_lvt l=20n nfin=2
Npre_n1 pre in_b vss vss nmos_lvt l=20n nfin=1
Npre_n2 pre late vss vss nmos_lvt l=20n nfin=1

* The ref side has a pass gate where the refb side has an inverter. The two
* cross-coupled pairs pull the crossings of each complementary pair together,
* and the longer refb drivers take out the rest of the path difference.

* ref side
Npass_n pass late_b vdd vss nmos_lvt l=20n nfin=8 $ 8 fins: pass gate about as fast as the split inverter
Npass_p pass late_b vss vdd pmos_lvt l=20n nfin=8
Nref_dn ref pass vss vss nmos_lvt l=20n nfin=4 $ 4 fins: mux NAND and PFD input in about 5 ps
Nref_up ref pass vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: evens the rising ref against the falling refb

* refb side
Nsplit_dn split late_b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: sized with the pass gate for equal delay
Nsplit_up split late_b vdd vdd pmos_lvt l=20n nfin=2
Nrefb_dn refb split vss vss nmos_lvt l=28n nfin=4 $ 28 nm: slowed to match the ref side within 0.35 ps at every corner
Nrefb_up refb split vdd vdd pmos_lvt l=28n nfin=4

* crossing aligners
Nalign1_dn pass split vss vss nmos_lvt l=20n nfin=2 $ 2 fins: weaker than the path drivers, so they align and never latch
Nalign1_up pass split vdd vdd pmos_lvt l=20n nfin=2
Nalign2_dn split pass vss vss nmos_lvt l=20n nfin=2
Nalign2_up split pass vdd vdd pmos_lvt l=20n nfin=2
Nalign3_dn ref refb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: half the output drivers
Nalign3_up ref refb vdd vdd pmos_lvt l=20n nfin=2
Nalign4_dn refb ref vss vss nmos_lvt l=20n nfin=2
Nalign4_up refb ref vdd vdd pmos_lvt l=20n nfin=2

* refb copy of the PFD input that ref drives
Ndummy_dn dummy refb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same as the PFD input
Ndummy_up dummy refb vdd vdd pmos_lvt l=20n nfin=2

* Logic clock from ref_in, so it runs while the bias is still off. Four inverters make its falling edge
* come with ref's, as the logic changes inj_en, preset and cp_en on that edge and they must change while
* ref is low. Its rising edge leads ref's by the ramp's wait.
Nclk1_dn clk_a ref_in vss vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on ref_in
Nclk1_up clk_a ref_in vdd vdd pmos_lvt l=20n nfin=2
Nclk2_dn clk_b clk_a vss vss nmos_lvt l=20n nfin=2
Nclk2_up clk_b clk_a vdd vdd pmos_lvt l=20n nfin=2
Nclk3_dn clk_c clk_b vss vss nmos_lvt l=20n nfin=2
Nclk3_up clk_c clk_b vdd vdd pmos_lvt l=20n nfin=2
Nclk4_dn clk_ref clk_c vss vss nmos_lvt l=20n nfin=4 $ 4 fins: a clock tree root of about 5 fF
Nclk4_up clk_ref clk_c vdd vdd pmos_lvt l=20n nfin=4

* wire loads
Cw_in_b in_b vss {cwire*cpass}
Cw_in_a in_a vss {cwire*cpass}
Cw_n4b n4b vss {cwire*cpass}
Cw_n1b n1b vss {cwire*cpass}
Cw_n0b n0b vss {cwire*cpass}
Cw_plate4 plate4 vss {cwire*cpass}
Cw_plate1 plate1 vss {cwire*cpass}
Cw_plate0 plate0 vss {cwire*cpass}
Cw_ramp ramp vss {cwire*cpass}
Cw_late_b late_b vss {cwire*cpass}
Cw_late late vss {cwire*cpass}
Cw_late_a late_a vss {cwire*cpass}
Cw_pre_x pre_x vss {cwire*cpass}
Cw_pass pass vss {cwire*cpass}
Cw_split split vss {cwire*cpass}
Cw_dummy dummy vss {cwire*cpass}
Cw_clk_a clk_a vss {cwire*cpass}
Cw_clk_b clk_b vss {cwire*cpass}
Cw_clk_c clk_c vss {cwire*cpass}
.ends refbuf
