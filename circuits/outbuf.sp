* Output clock buffer driving 20 fF
.subckt outbuf vdd vss in out

* taper of about 2.5 per stage, four stages so the output is in phase with in
Nst1_dn st1 in vss vss nmos_lvt l=20n nfin=2 $ 2 fins: the ring node sees one unit inverter
Nst1_up st1 in vdd vdd pmos_lvt l=20n nfin=2
Nst2_dn st2 st1 vss vss nmos_lvt l=20n nfin=4 $ 4 fins: taper step
Nst2_up st2 st1 vdd vdd pmos_lvt l=20n nfin=4
Nst3_dn st3 st2 vss vss nmos_lvt l=20n nfin=10 $ 10 fins: taper step
Nst3_up st3 st2 vdd vdd pmos_lvt l=20n nfin=10
Nout_dn out st3 vss vss nmos_lvt l=20n nfin=24 $ 24 fins: 20 fF in 20 ps (10-90) at tt, 36 ps at ss and 5 GHz
Nout_up out st3 vdd vdd pmos_lvt l=20n nfin=24

* wire loads
Cw_st1 st1 vss {cwire*cpass}
Cw_st2 st2 vss {cwire*cpass}
Cw_st3 st3 vss {cwire*cpass}
.ends outbuf
