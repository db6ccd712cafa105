* Delay line: four stages with a band capacitor bank on every output
.subckt dline vdd vss in_p in_n out_p out_n vctrl b0 b1 b2 b3 b4

* stages
xstage1 vdd vss in_p in_n s1_p s1_n vctrl b2 b3 b4 dlstage
xstage2 vdd vss s1_p s1_n s2_p s2_n vctrl b2 b3 b4 dlstage
xstage3 vdd vss s2_p s2_n s3_p s3_n vctrl b2 b3 b4 dlstage
xstage4 vdd vss s3_p s3_n out_p out_n vctrl b2 b3 b4 dlstage

* band loads
xbank1_p vdd vss s1_p b0 b1 b2 b3 b4 capbank
xbank1_n vdd vss s1_n b0 b1 b2 b3 b4 capbank
xbank2_p vdd vss s2_p b0 b1 b2 b3 b4 capbank
xbank2_n vdd vss s2_n b0 b1 b2 b3 b4 capbank
xbank3_p vdd vss s3_p b0 b1 b2 b3 b4 capbank
xbank3_n vdd vss s3_n b0 b1 b2 b3 b4 capbank
xbank4_p vdd vss out_p b0 b1 b2 b3 b4 capbank
xbank4_n vdd vss out_n b0 b1 b2 b3 b4 capbank

* wire loads
Cw_s1_p s1_p vss {cwire*cpass}
Cw_s1_n s1_n vss {cwire*cpass}
Cw_s2_p s2_p vss {cwire*cpass}
Cw_s2_n s2_n vss {cwire*cpass}
Cw_s3_p s3_p vss {cwire*cpass}
Cw_s3_n s3_n vss {cwire*cpass}
.ends dline
