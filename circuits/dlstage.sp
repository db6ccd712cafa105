* Pseudo-differential delay stage with keepers and a light vctrl starving branch
.subckt dlstage vdd vss in_p in_n out_p out_n vctrl

* main inverters
Nmain_p_up out_p in_p vdd vdd pmos_lvt l=40n nfin=6 $ 6 fins: band 0 reaches 5.3 GHz at ss; twice the minimum length for lower flicker noise
Nmain_p_dn out_p in_p vss vss nmos_lvt l=40n nfin=6
Nmain_n_up out_n in_n vdd vdd pmos_lvt l=40n nfin=6
Nmain_n_dn out_n in_n vss vss nmos_lvt l=40n nfin=6

* keepers
Nkeep_p_up out_p out_n vdd vdd pmos_lvt l=40n nfin=4 $ 4 fins: the weakest keeper that leaves no stable common-mode latch at any corner
Nkeep_p_dn out_p out_n vss vss nmos_lvt l=40n nfin=4
Nkeep_n_up out_n out_p vdd vdd pmos_lvt l=40n nfin=4
Nkeep_n_dn out_n out_p vss vss nmos_lvt l=40n nfin=4

* fine control
Nfine_p_sw out_p in_p tap_p vss nmos_slvt l=40n nfin=8 $ 8 fins slvt: turns on harder than the control device, so vctrl sets the branch current
Nfine_p_ctl tap_p vctrl vss vss nmos_slvt l=40n nfin=3 $ 3 fins slvt: about 9% in band 0 over 0.2 V of vctrl, on the steepest and most linear part
Nfine_n_sw out_n in_n tap_n vss nmos_slvt l=40n nfin=8
Nfine_n_ctl tap_n vctrl vss vss nmos_slvt l=40n nfin=3

* wire loads
Cw_tap_p tap_p vss {cwire*cpass}
Cw_tap_n tap_n vss {cwire*cpass}
.ends dlstage
