* Reference buffer: ref and refb through matched paths, logic clock on its own buffer
.subckt refbuf vdd vss ref_in ref refb clk_ref

* The ref side has a pass gate where the refb side has an inverter. The two
* cross-coupled pairs pull the crossings of each complementary pair together,
* and the longer refb drivers take out the rest of the path difference.

* input
Nin_dn in_b ref_in vss vss nmos_lvt l=20n nfin=4 $ 4 fins: drives the pass gate and the split inverter
Nin_up in_b ref_in vdd vdd pmos_lvt l=20n nfin=4

* ref side
Npass_n pass in_b vdd vss nmos_lvt l=20n nfin=8 $ 8 fins: pass gate about as fast as the split inverter
Npass_p pass in_b vss vdd pmos_lvt l=20n nfin=8
Nref_dn ref pass vss vss nmos_lvt l=20n nfin=4 $ 4 fins: mux NAND and PFD input in about 5 ps
Nref_up ref pass vdd vdd pmos_lvt l=20n nfin=6 $ 6 fins: evens the rising ref against the falling refb

* refb side
Nsplit_dn split in_b vss vss nmos_lvt l=20n nfin=2 $ 2 fins: sized with the pass gate for equal delay
Nsplit_up split in_b vdd vdd pmos_lvt l=20n nfin=2
Nrefb_dn refb split vss vss nmos_lvt l=28n nfin=4 $ 28 nm: slowed to match the ref side within 0.35 ps at every corner
Nrefb_up refb split vdd vdd pmos_lvt l=28n nfin=4

* crossing aligners
Nalign1_dn pass split vss vss nmos_lvt l=20n nfin=2 $ 2 fins: weaker than the path drivers, so they align and never latch
Nalign1_up pass split vdd vdd pmos_lvt l=20n nfin=2
Nalign2_dn split pass vss vss nmos_lvt l=20n nfin=2
Nalign2_up split pass vdd vdd pmos_lvt l=20n nfin=2
Nalign3_dn ref refb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: half the output drivers
Nalign3_up ref refb vdd vdd pmos_lvt l=20n nfin=2
Nalign4_dn refb ref vss vss nmos_lvt l=20n nfin=2
Nalign4_up refb ref vdd vdd pmos_lvt l=20n nfin=2

* refb copy of the PFD input that ref drives
Ndummy_dn dummy refb vss vss nmos_lvt l=20n nfin=2 $ 2 fins: same as the PFD input
Ndummy_up dummy refb vdd vdd pmos_lvt l=20n nfin=2

* logic clock, taken from ref_in so its load stays off ref and refb
Nclk1_dn clk_mid ref_in vss vss nmos_lvt l=20n nfin=2 $ 2 fins: light load on ref_in
Nclk1_up clk_mid ref_in vdd vdd pmos_lvt l=20n nfin=2
Nclk2_dn clk_ref clk_mid vss vss nmos_lvt l=20n nfin=4 $ 4 fins: a clock tree root of about 5 fF
Nclk2_up clk_ref clk_mid vdd vdd pmos_lvt l=20n nfin=4

* wire loads
Cw_in_b in_b vss {cwire*cpass}
Cw_pass pass vss {cwire*cpass}
Cw_split split vss {cwire*cpass}
Cw_dummy dummy vss {cwire*cpass}
Cw_clk_mid clk_mid vss {cwire*cpass}
.ends refbuf
