* Loop filter: complementary MOS capacitor and preset switch
.subckt lf vdd vss vctrl vpreset preset presetb

* complementary MOS capacitors
* The NMOS part rises with vctrl and the PMOS parts fall, so the sum stays within a few percent over 0.30 to 0.65 V.
Ncap_n1 vss vctrl vss vss nmos_slvt l=1u nfin=60 $ 240 slvt fins in all: about 370 fF when inverted at tt
Ncap_n2 vss vctrl vss vss nmos_slvt l=1u nfin=60
Ncap_n3 vss vctrl vss vss nmos_slvt l=1u nfin=60
Ncap_n4 vss vctrl vss vss nmos_slvt l=1u nfin=60
Ncap_p1 vdd vctrl vdd vdd pmos_slvt l=1u nfin=24 $ slvt share fills the dip near 0.45 V
Ncap_p2 vdd vctrl vdd vdd pmos_sram l=1u nfin=36 $ sram PMOS turns off where the NMOS turns on
Ncap_p3 vdd vctrl vdd vdd pmos_sram l=1u nfin=36

* preset switch
Npre_n vctrl preset vpreset vss nmos_sram l=20n nfin=2 $ sram: well under 1 nA off at 125 C, 2 fins settle 500 fF in ns
Npre_p vctrl presetb vpreset vdd pmos_sram l=20n nfin=2 $ passes the top of the span
.ends lf
