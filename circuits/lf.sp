* Loop filter: integrating capacitor and preset switch
.subckt lf vdd vss vctrl vpreset preset presetb

* C_int is an ideal capacitor of the same kind as the bias's switched capacitor, so the loop gain
* T_ref * kappa * I_cp / C_int does not move with the passives' spread.
Cint vctrl vss {1.66p*cpass} $ with the pump at 57 uA: g of about 0.2 at kappa 1.5 /V

* preset switch
Npre_n vctrl preset vpreset vss nmos_sram l=20n nfin=6 $ sram: low leakage at 125 C; 6 fins settle C_int to vpreset in about 120 ns at ss
Npre_p vctrl presetb vpreset vdd pmos_sram l=20n nfin=6 $ passes the upper half of the span
.ends lf
