* Beta-multiplier bias with start-up, filtered ibias and vpreset
.subckt bias vdd vss enb preset clk_ref ibias vpreset

* enable
Nen_p en enb vdd vdd pmos_lvt l=20n nfin=1 $ static level, 1 fin
Nen_n en enb vss vss nmos_lvt l=20n nfin=1 $ static level, 1 fin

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

* ibias output through a low-pass on the PMOS gate
Rfilt vp vpf {500k*rpass}
Cfilt vpf vdd {300f*cpass}
Nout_1 ibias vpf vdd vdd pmos_lvt l=100n nfin=2 $ one branch unit
Nout_2 ibias vpf vdd vdd pmos_lvt l=100n nfin=2
Nout_3 ibias vpf vdd vdd pmos_lvt l=100n nfin=2 $ three units: about 8 uA into the pump

* preset level, 0.857 of vdd, filtered by its own divider
Npre_sw vtop enb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: drop is negligible at 0.5 uA
Rpre_top vtop vpreset {200k*rpass}
Rpre_bot vpreset vss {1.2meg*rpass}
Cpre vpreset vss {1p*cpass}

* wire loads
Cw_en en vss {cwire*cpass}
Cw_vp vp vss {cwire*cpass}
Cw_vn vn vss {cwire*cpass}
Cw_rs rs vss {cwire*cpass}
Cw_su su vss {cwire*cpass}
Cw_su_x su_x vss {cwire*cpass}
Cw_vpf vpf vss {cwire*cpass}
Cw_vtop vtop vss {cwire*cpass}
.ends bias
