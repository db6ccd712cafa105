* circuit keeping every rule
.subckt good vdd vss a y
Nmp y a vdd vdd pmos_lvt l=20n nfin=2
Nmn y a mid vss nmos_lvt l=20n nfin=2
+ 
Nms mid a vss vss nmos_lvt l=20n nfin=2
r1 a y {1k*rpass}
c1 y vss {1f*cpass}
cw_mid mid vss {cwire*cpass}
x1 vdd vss a y inv
.ends good
