* Test input of sim::merge_parallel: three repeated units, one with other nets, one of another length
.subckt mcell vdd vss g d
Nunit_1 d g vss vss nmos_slvt l=100n nfin=2 $ unit
Nunit_2 d g vss vss nmos_slvt l=100n nfin=2
Nunit_3 d g vss vss nmos_slvt nfin=2 l=100n
Nother d g vdd vdd pmos_slvt l=100n nfin=1
Nlong d g vss vss nmos_slvt l=200n nfin=2
Rload d vdd 10k
.ends mcell
