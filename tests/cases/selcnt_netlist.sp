* Netlist with a short select counter and another cell
.subckt other vdd vss a y
Nup y a vdd vdd pmos_lvt l=20n nfin=1
Ndn y a vss vss nmos_lvt l=20n nfin=1
.ends other

.subckt selcnt vdd vss clk mux inj_en n0 n1 n2 n3 n4 rstb sel selb gate
Nclock_up clock clk vdd vdd pmos_lvt l=20n nfin=2
Nclock_dn clock clk vss vss nmos_lvt l=20n nfin=1
* comment line
Ngate_up gate clock vdd vdd pmos_lvt l=20n nfin=2
Cw_clock clock vss {cwire*cpass}
.ends selcnt
