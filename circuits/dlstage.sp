* Pseudo-differential delay stage with keepers and a vctrl-starved fine branch
.subckt dlstage vdd vss in_p in_n out_p out_n vctrl b2 b3 b4

* main inverters
Nmain_p_up out_p in_p vdd vdd pmos_lvt l=40n nfin=6 $ 6 fins: band 0 reaches 5.2 GHz at ss; twice the minimum length for lower flicker noise
Nmain_p_dn out_p in_p vss vss nmos_lvt l=40n nfin=6
Nmain_n_up out_n in_n vdd vdd pmos_lvt l=40n nfin=6
Nmain_n_dn out_n in_n vss vss nmos_lvt l=40n nfin=6

* keepers
Nkeep_p_up out_p out_n vdd vdd pmos_lvt l=40n nfin=4 $ 4 fins: the weakest keeper that leaves no stable common-mode latch at any corner
Nkeep_p_dn out_p out_n vss vss nmos_lvt l=40n nfin=4
Nkeep_n_up out_n out_p vdd vdd pmos_lvt l=40n nfin=4
Nkeep_n_dn out_n out_p vss vss nmos_lvt l=40n nfin=4

* fine control
Nfine_p_sw out_p in_p tap_p vss nmos_slvt l=20n nfin=24 $ 24 fins at 20 nm: at 16 fins and 40 nm the switch, not vctrl, set the current above 0.35 V at ss; the short gate adds drive at about the same ring speed
Nfine_p_ctl tap_p vctrl vss vss nmos_slvt l=40n nfin=6 $ 6 fins slvt: the fine range must hold the search error and +-40 C of drift, about 25% at tt
Nfine_n_sw out_n in_n tap_n vss nmos_slvt l=20n nfin=24
Nfine_n_ctl tap_n vctrl vss vss nmos_slvt l=40n nfin=6

* The tuning gain rises with the band load, by about 60% from band 0 to band 31 with one fixed
* control device. Extra control devices, switched by the clear upper band bits, strengthen the
* fine branch of the lighter bands so that every band sees nearly the same gain. The strength
* needed falls faster than linearly with the code, so three of the extras sit behind a chain of
* enables (b4 clear, then b3 also clear, then b2 also clear) and two small ones on single bits.
* The chained extras are rvt, so their current grows late in the fine range. In slvt they put
* the low bands near the switch's limit at ss, where the gain above 0.40 V fell to a third of
* that at 0.25 V.
Nbit_b4_up b4b b4 vdd vdd pmos_lvt l=20n nfin=1 $ static inverters: single fins
Nbit_b4_dn b4b b4 vss vss nmos_lvt l=20n nfin=1
Nbit_b3_up b3b b3 vdd vdd pmos_lvt l=20n nfin=1
Nbit_b3_dn b3b b3 vss vss nmos_lvt l=20n nfin=1
Nbit_b2_up b2b b2 vdd vdd pmos_lvt l=20n nfin=1
Nbit_b2_dn b2b b2 vss vss nmos_lvt l=20n nfin=1
Nfine_p_ctl4 tap_p vctrl chain_p4 vss nmos_rvt l=50n nfin=6 $ bands 0 to 15: three times the slvt fins, as rvt gives 4.6 against 12.3 uA a fin at 0.45 V at ss (40 nm)
Nfine_p_en4 chain_p4 b4b vss vss nmos_lvt l=20n nfin=8 $ 8 fins: carries the whole chain with a small drop
Nfine_p_ctl43 tap_p vctrl chain_p3 vss nmos_rvt l=60n nfin=6 $ bands 0 to 7
Nfine_p_en43 chain_p3 b3b chain_p4 vss nmos_lvt l=20n nfin=4
Nfine_p_ctl432 tap_p vctrl chain_p2 vss nmos_rvt l=60n nfin=18 $ bands 0 to 3
Nfine_p_en432 chain_p2 b2b chain_p3 vss nmos_lvt l=20n nfin=6
Nfine_p_ctl3 tap_p vctrl single_p3 vss nmos_slvt l=160n nfin=2 $ b3 clear: two fins at 160 nm
Nfine_p_en3 single_p3 b3b vss vss nmos_lvt l=20n nfin=2
Nfine_p_ctl2 tap_p vctrl single_p2 vss nmos_slvt l=200n nfin=2 $ b2 clear: two fins at 200 nm
Nfine_p_en2 single_p2 b2b vss vss nmos_lvt l=20n nfin=2
Nfine_n_ctl4 tap_n vctrl chain_n4 vss nmos_rvt l=50n nfin=6
Nfine_n_en4 chain_n4 b4b vss vss nmos_lvt l=20n nfin=8 $ 8 fins: carries the whole chain with a small drop
Nfine_n_ctl43 tap_n vctrl chain_n3 vss nmos_rvt l=60n nfin=6
Nfine_n_en43 chain_n3 b3b chain_n4 vss nmos_lvt l=20n nfin=4
Nfine_n_ctl432 tap_n vctrl chain_n2 vss nmos_rvt l=60n nfin=18
Nfine_n_en432 chain_n2 b2b chain_n3 vss nmos_lvt l=20n nfin=6
Nfine_n_ctl3 tap_n vctrl single_n3 vss nmos_slvt l=160n nfin=2 $ b3 clear: two fins at 160 nm
Nfine_n_en3 single_n3 b3b vss vss nmos_lvt l=20n nfin=2
Nfine_n_ctl2 tap_n vctrl single_n2 vss nmos_slvt l=200n nfin=2 $ b2 clear: two fins at 200 nm
Nfine_n_en2 single_n2 b2b vss vss nmos_lvt l=20n nfin=2

* wire loads
Cw_tap_p tap_p vss {cwire*cpass}
Cw_tap_n tap_n vss {cwire*cpass}
Cw_b4b b4b vss {cwire*cpass}
Cw_b3b b3b vss {cwire*cpass}
Cw_b2b b2b vss {cwire*cpass}
Cw_chain_p4 chain_p4 vss {cwire*cpass}
Cw_chain_p3 chain_p3 vss {cwire*cpass}
Cw_chain_p2 chain_p2 vss {cwire*cpass}
Cw_single_p3 single_p3 vss {cwire*cpass}
Cw_single_p2 single_p2 vss {cwire*cpass}
Cw_chain_n4 chain_n4 vss {cwire*cpass}
Cw_chain_n3 chain_n3 vss {cwire*cpass}
Cw_chain_n2 chain_n2 vss {cwire*cpass}
Cw_single_n3 single_n3 vss {cwire*cpass}
Cw_single_n2 single_n2 vss {cwire*cpass}
.ends dlstage
