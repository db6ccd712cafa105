* Bias: beta multiplier for the OTA, switched-capacitor reference for the pump, and vpreset
.subckt bias vdd vss enb preset clk_ref ibias vpreset presetb iramp

* enable and preset levels
Nen_p en enb vdd vdd pmos_lvt l=20n nfin=1 $ static level, 1 fin
Nen_n en enb vss vss nmos_lvt l=20n nfin=1 $ static level, 1 fin
Npresetb_p presetb preset vdd vdd pmos_lvt l=20n nfin=1 $ static level, 1 fin, also for the filter's preset switch
Npresetb_n presetb preset vss vss nmos_lvt l=20n nfin=1

* beta multiplier, 8:1, about 2.6 uA a branch
Npm_d vp vp vdd vdd pmos_lvt l=100n nfin=2 $ 100 nm: output resistance keeps the branches equal
Npm_m vn vp vdd vdd pmos_lvt l=100n nfin=2 $ matches the diode
Nbm_d vn vn vss vss nmos_lvt l=100n nfin=2 $ 2 fins: near weak inversion at 2.6 uA
Nbm_k1 vp vn rs vss nmos_lvt l=100n nfin=2 $ one of 8 units: the ratio sets the PTAT voltage on R
Nbm_k2 vp vn rs vss nmos_lvt l=100n nfin=2
Nbm_k3 vp vn rs vss nmos_lvt l=100n nfin=2
Nbm_k4 vp vn rs vss nmos_lvt l=100n nfin=2
Nbm_k5 vp vn rs vss nmos_lvt l=100n nfin=2
Nbm_k6 vp vn rs vss nmos_lvt l=100n nfin=2
Nbm_k7 vp vn rs vss nmos_lvt l=100n nfin=2
Nbm_k8 vp vn rs vss nmos_lvt l=100n nfin=2
Rbeta rs vss {30k*rpass}

* start-up
* The pull-up is weak and long, so it costs well under 1 uA once the core runs.
Nsu_pull1 su_x enb vdd vdd pmos_sram l=200n nfin=1 $ 200 nm sram, two high: tens of nA
Nsu_pull2 su enb su_x vdd pmos_sram l=200n nfin=1 $ second of the stack
Nsu_sense su vn vss vss nmos_slvt l=20n nfin=2 $ slvt: overpowers the pull-up once vn is up
Nsu_off su enb vss vss nmos_lvt l=20n nfin=1 $ holds the kick off while disabled
Nsu_kick vp su vss vss nmos_rvt l=20n nfin=1 $ rvt: off with su a little above ground

* disable
Ndis_p vp en vdd vdd pmos_lvt l=20n nfin=1 $ holds the PMOS gates off
Ndis_n vn enb vss vss nmos_lvt l=20n nfin=1 $ holds the NMOS gates off
Ndis_g gate en vdd vdd pmos_lvt l=20n nfin=1

* enabled supply of the dividers
Nsupply_sw vtop enb vdd vdd pmos_lvt l=20n nfin=16 $ 16 fins: keeps the dividers' drop off vsc at ss

* reference level, half of vdd
Rsc_top vtop vsc {300k*rpass}
Rsc_bot vsc vss {300k*rpass}
Csc_level vsc vss {200f*cpass}

* clock phases
* phase1 charges the switched capacitor to vsc and phase2 empties it. Each NOR takes the clock
* and a copy delayed by three or four inverters, so the phases are apart by two inverter delays.
Nck1_up clk1 clk_ref vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: clk_ref sees one small inverter
Nck1_dn clk1 clk_ref vss vss nmos_lvt l=20n nfin=1
Nck2_up clk2 clk1 vdd vdd pmos_lvt l=20n nfin=1 $ delay chain
Nck2_dn clk2 clk1 vss vss nmos_lvt l=20n nfin=1
Nck3_up clk3 clk2 vdd vdd pmos_lvt l=20n nfin=1
Nck3_dn clk3 clk2 vss vss nmos_lvt l=20n nfin=1
Nck4_up clk4 clk3 vdd vdd pmos_lvt l=20n nfin=1
Nck4_dn clk4 clk3 vss vss nmos_lvt l=20n nfin=1
Nph1_a_up ph1_x clk1 vdd vdd pmos_lvt l=20n nfin=2 $ NOR of clk1 and clk3: clk_ref high, late rise
Nph1_b_up phase1 clk3 ph1_x vdd pmos_lvt l=20n nfin=2
Nph1_a_dn phase1 clk1 vss vss nmos_lvt l=20n nfin=1
Nph1_b_dn phase1 clk3 vss vss nmos_lvt l=20n nfin=1
Nph2_a_up ph2_x clk_ref vdd vdd pmos_lvt l=20n nfin=2 $ NOR of clk_ref and clk4: clk_ref low, late rise
Nph2_b_up phase2 clk4 ph2_x vdd pmos_lvt l=20n nfin=2
Nph2_a_dn phase2 clk_ref vss vss nmos_lvt l=20n nfin=1
Nph2_b_dn phase2 clk4 vss vss nmos_lvt l=20n nfin=1
Nph1b_up phase1b phase1 vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drives the PMOS pass device
Nph1b_dn phase1b phase1 vss vss nmos_lvt l=20n nfin=2

* switched capacitor, I = C_sc * vsc * f_ref, with C_sc of the same kind as C_int
* At half of vdd neither pass device is strong, so a pair of slvt devices passes the charge.
* The pass pair and the dump device are sized together: their junctions add charge that does not
* scale with cpass (most at ff), and C_sc left short of held or above ground at ss takes charge away.
Nsc_pass_n sc_top phase1 held vss nmos_slvt l=20n nfin=10 $ 10 fins each: C_sc ends 0.5% further short of held at ss than at tt, against 0.6% with 6
Nsc_pass_p sc_top phase1b held vdd pmos_slvt l=20n nfin=10
Nsc_dump sc_top phase2 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: empties C_sc to about 0.1 mV at ss
Csc sc_top vss {81f*cpass} $ 81 fF: about 7.1 uA at tt, so the pump gives 57 uA, which holds g under about 0.23 at the fine branch's kappa of 1.4 to 1.6 /V
Cheld held vss {1p*cpass}

* OTA holding the capacitor's node at vsc
Nota_tail ota_tail vn vss vss nmos_lvt l=200n nfin=4 $ about 2.8 uA: the degenerated copies have little gm, so the OTA makes up the loop gain
Nota_in_held_1 ota_mirror held ota_tail vss nmos_slvt l=400n nfin=1 $ 12 units a side: about 6 mV of offset sigma, 1.8% of the current
Nota_in_held_2 ota_mirror held ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_held_3 ota_mirror held ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_held_4 ota_mirror held ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_held_5 ota_mirror held ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_held_6 ota_mirror held ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_held_7 ota_mirror held ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_held_8 ota_mirror held ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_held_9 ota_mirror held ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_held_10 ota_mirror held ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_held_11 ota_mirror held ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_held_12 ota_mirror held ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_ref_1 gate vsc ota_tail vss nmos_slvt l=400n nfin=1 $ 400 nm: enough gain to hold held within 1 mV of vsc at every corner
Nota_in_ref_2 gate vsc ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_ref_3 gate vsc ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_ref_4 gate vsc ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_ref_5 gate vsc ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_ref_6 gate vsc ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_ref_7 gate vsc ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_ref_8 gate vsc ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_ref_9 gate vsc ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_ref_10 gate vsc ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_ref_11 gate vsc ota_tail vss nmos_slvt l=400n nfin=1
Nota_in_ref_12 gate vsc ota_tail vss nmos_slvt l=400n nfin=1
Nota_load_d_1 ota_mirror ota_mirror vdd vdd pmos_slvt l=700n nfin=1 $ six long units a side: low gm, so they add about 1.2% of current sigma
Nota_load_d_2 ota_mirror ota_mirror vdd vdd pmos_slvt l=700n nfin=1
Nota_load_d_3 ota_mirror ota_mirror vdd vdd pmos_slvt l=700n nfin=1
Nota_load_d_4 ota_mirror ota_mirror vdd vdd pmos_slvt l=700n nfin=1
Nota_load_d_5 ota_mirror ota_mirror vdd vdd pmos_slvt l=700n nfin=1
Nota_load_d_6 ota_mirror ota_mirror vdd vdd pmos_slvt l=700n nfin=1
Nota_load_o_1 gate ota_mirror vdd vdd pmos_slvt l=700n nfin=1 $ 700 nm: ota_mirror sits within 20 mV of gate at every corner
Nota_load_o_2 gate ota_mirror vdd vdd pmos_slvt l=700n nfin=1
Nota_load_o_3 gate ota_mirror vdd vdd pmos_slvt l=700n nfin=1
Nota_load_o_4 gate ota_mirror vdd vdd pmos_slvt l=700n nfin=1
Nota_load_o_5 gate ota_mirror vdd vdd pmos_slvt l=700n nfin=1
Nota_load_o_6 gate ota_mirror vdd vdd pmos_slvt l=700n nfin=1

* The node held has a pole near 3.6 MHz, so the OTA output is made dominant, and a resistor in
* series with its capacitor puts a zero near that pole.
Rzero gate gate_c {35k*rpass}
Ccomp gate_c vdd {0.8p*cpass} $ small, so the tail slews gate from the rail in about 100 ns
Cfilter gate vdd {150f*cpass} $ keeps the OTA's ripple through the zero off the copy
* The OTA holds gate from enable on, so preset's release moves no copy. The bias is settled within
* about 90 reference cycles of enable at ss, well inside the band search.

* reference branch and its copies
* Every unit draws its own threshold offset whatever its size, so the ratios average over many
* units. A source resistor on each group cuts the effect of each offset by about three for less
* headroom than overdrive would take, which matters at ss, where the pump leaves the copy 0.25 V.
Rref_src vdd ref_src {12k*rpass}
Rout_src vdd out_src {12k*rpass} $ same drop as the reference, about 85 mV at tt
Rramp_src vdd ramp_src {4.5k*rpass} $ 3/8 of the reference's for 8/3 of its current
Nref_1 held gate ref_src vdd pmos_slvt l=100n nfin=1 $ 0.3 uA each, weak inversion: the pump's copy keeps 0.14 V, about 4 kT/q, at ss
Nref_2 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_3 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_4 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_5 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_6 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_7 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_8 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_9 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_10 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_11 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_12 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_13 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_14 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_15 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_16 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_17 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_18 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_19 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_20 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_21 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_22 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_23 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nref_24 held gate ref_src vdd pmos_slvt l=100n nfin=1
Nout_1 ibias gate out_src vdd pmos_slvt l=100n nfin=1 $ 24 units a side: about 11% of current per unit offset sigma, 3.3% for the ratio
Nout_2 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_3 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_4 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_5 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_6 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_7 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_8 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_9 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_10 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_11 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_12 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_13 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_14 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_15 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_16 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_17 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_18 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_19 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_20 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_21 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_22 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_23 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nout_24 ibias gate out_src vdd pmos_slvt l=100n nfin=1
Nramp_1 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4 $ 16 units of 4 fins: 8/3 of the reference, about 19 uA for the reference buffer's ramp
Nramp_2 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4
Nramp_3 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4
Nramp_4 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4
Nramp_5 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4
Nramp_6 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4
Nramp_7 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4
Nramp_8 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4
Nramp_9 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4
Nramp_10 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4
Nramp_11 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4
Nramp_12 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4
Nramp_13 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4
Nramp_14 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4
Nramp_15 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4
Nramp_16 iramp gate ramp_src vdd pmos_slvt l=100n nfin=4

* preset level, 0.53 of vdd: above it the fine range holds the drift, below it also the search error
Rpre_top vtop vpreset {188k*rpass}
Rpre_bot vpreset vss {212k*rpass}
Cpre vpreset vss {1p*cpass}
* While preset is high a divider of a tenth of the resistance and the same ratio holds vctrl stiffly.
Npre_fast_p fast_top presetb vdd vdd pmos_lvt l=20n nfin=8 $ 8 fins: its drop is a small share of the divider
Rpre_fast_top fast_top vpreset {18.8k*rpass}
Rpre_fast_bot vpreset fast_bot {21.2k*rpass}
Npre_fast_n fast_bot preset vss vss nmos_lvt l=20n nfin=8

* wire loads
Cw_en en vss {cwire*cpass}
Cw_presetb presetb vss {cwire*cpass}
Cw_vp vp vss {cwire*cpass}
Cw_vn vn vss {cwire*cpass}
Cw_rs rs vss {cwire*cpass}
Cw_su su vss {cwire*cpass}
Cw_su_x su_x vss {cwire*cpass}
Cw_vtop vtop vss {cwire*cpass}
Cw_clk1 clk1 vss {cwire*cpass}
Cw_clk2 clk2 vss {cwire*cpass}
Cw_clk3 clk3 vss {cwire*cpass}
Cw_clk4 clk4 vss {cwire*cpass}
Cw_ph1_x ph1_x vss {cwire*cpass}
Cw_ph2_x ph2_x vss {cwire*cpass}
Cw_phase1 phase1 vss {cwire*cpass}
Cw_phase2 phase2 vss {cwire*cpass}
Cw_phase1b phase1b vss {cwire*cpass}
Cw_sc_top sc_top vss {cwire*cpass}
Cw_ota_tail ota_tail vss {cwire*cpass}
Cw_ota_mirror ota_mirror vss {cwire*cpass}
Cw_fast_top fast_top vss {cwire*cpass}
Cw_fast_bot fast_bot vss {cwire*cpass}
Cw_vsc vsc vss {cwire*cpass}
Cw_held held vss {cwire*cpass}
Cw_gate gate vss {cwire*cpass}
Cw_gate_c gate_c vss {cwire*cpass}
Cw_ref_src ref_src vss {cwire*cpass}
Cw_out_src out_src vss {cwire*cpass}
Cw_ramp_src ramp_src vss {cwire*cpass}
.ends bias
