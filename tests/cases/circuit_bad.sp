* circuit breaking each rule once
.subckt bad vdd vss a y
Nmp y a vdd vdd pmos_lvt l=20n nfin=2
Nmn y a mid vss nmos_lvt l=20n nfin=2
Nms mid a vss vss nmos_lvt l=20n nfin=2
bideal y vss v={v(a)}
r1 a y 1k
c1 y vss 1f
x1 vdd vss a y inv m=2
.option gmin=1e-15
eamp y vss a vss 10
.ends bad
