* Binary-weighted switched MOS capacitor load for one delay-line node
.subckt capbank vdd vss node b0 b1 b2 b3 b4

* capacitors, gate on the node
Ncap0 plate0 node plate0 vss nmos_lvt l=230n nfin=1 $ unit of about 0.28 fF; the long gate keeps the off-state overlap near 8% of it
Ncap1 plate1 node plate1 vss nmos_lvt l=230n nfin=2
Ncap2 plate2 node plate2 vss nmos_lvt l=230n nfin=4
Ncap3 plate3 node plate3 vss nmos_lvt l=230n nfin=8
Ncap4 plate4 node plate4 vss nmos_lvt l=230n nfin=16

* switches to vss
Nsw0 plate0 b0 vss vss nmos_lvt l=20n nfin=1 $ 1 fin per unit, so every bit has the same RC
Nsw1 plate1 b1 vss vss nmos_lvt l=20n nfin=2
Nsw2 plate2 b2 vss vss nmos_lvt l=20n nfin=4
Nsw3 plate3 b3 vss vss nmos_lvt l=20n nfin=8
Nsw4 plate4 b4 vss vss nmos_lvt l=20n nfin=16

* Off plates are held at vdd. A floating plate would put its wire load in series with
* the capacitor and shrink the small bits far more than the large ones.
Nhold0 plate0 b0 vdd vdd pmos_lvt l=20n nfin=1 $ 1 fin: carries only the off-state charge of the plate
Nhold1 plate1 b1 vdd vdd pmos_lvt l=20n nfin=1
Nhold2 plate2 b2 vdd vdd pmos_lvt l=20n nfin=1
Nhold3 plate3 b3 vdd vdd pmos_lvt l=20n nfin=1
Nhold4 plate4 b4 vdd vdd pmos_lvt l=20n nfin=1

* wire loads
Cw_plate0 plate0 vss {cwire*cpass}
Cw_plate1 plate1 vss {cwire*cpass}
Cw_plate2 plate2 vss {cwire*cpass}
Cw_plate3 plate3 vss {cwire*cpass}
Cw_plate4 plate4 vss {cwire*cpass}
.ends capbank
