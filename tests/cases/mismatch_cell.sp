* inverter and wrappers for the mismatch tests
.subckt inv vdd vss in out
Nup out in vdd vdd pmos_lvt l=20n nfin=1 $ pull-up
Ndn out in vss vss nmos_lvt l=20n nfin=1
Rleak b 0 {1meg*rpass}
.ends inv
.subckt wrap vdd vss in out
xinner vdd vss in out inv
.ends wrap
.subckt mdll_core vdd vss in out
xinner vdd vss in out inv
.ends mdll_core
