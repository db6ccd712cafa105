* Current-steering charge pump with an OTA-held dump node and a signed bleed DAC
.subckt cp vdd vss up upb dn dnb vctrl ibias src_a_n src_b_n src_c_n src_1_n src_0_n snk_a snk_b snk_c snk_1 snk_0 snk_e

* input diode
Nbias_diode ibias ibias vss vss nmos_lvt l=100n nfin=4 $ unit of the sinks
Nbias_ref pref ibias vss vss nmos_lvt l=100n nfin=1 $ quarter unit: 2 uA sets pref for the bleed DAC
Nbias_pdiode pref pref vdd vdd pmos_lvt l=100n nfin=2 $ 2 fins at 2 uA: the level of 8 fins at 8 uA

* reference source
* Cascodes leave no headroom under the units at 0.665 V with vctrl up to 0.45 V. Each reference
* unit runs instead behind an eighth-size replica of its steering switch, whose far end an OTA holds,
* so the units see their reference's drain voltage at any corner.
* The source's OTA holds prep halfway between vctrl and ibias: Ncopy then sees a drain voltage of
* its own diode's plus half the distance to vctrl, and the source reference its units' less half,
* so the two errors largely cancel. Held at vctrl, the pump's current rose by 6% from vctrl of 0.25
* to 0.45 V at tt.
Ncopy prep ibias vss vss nmos_lvt l=100n nfin=4 $ unit of the sinks: the input current into the reference
Nrep_source prep vss srep vdd pmos_slvt l=20n nfin=2 $ an eighth of the steering switch
Nref_source srep pgate vdd vdd pmos_lvt l=100n nfin=16 $ unit of the sources
Nso_tail so_tail ibias vss vss nmos_lvt l=100n nfin=1 $ quarter unit: about 2 uA of tail
Nso_in_p so_mir prep so_tail vss nmos_slvt l=40n nfin=2 $ slvt: works at vctrl of 0.25 V
Nso_in_n pgate vctrl so_tail vss nmos_slvt l=40n nfin=1 $ half of the pair on vctrl, half on ibias
Nso_in_m pgate ibias so_tail vss nmos_slvt l=40n nfin=1
Nso_load_d so_mir so_mir vdd vdd pmos_lvt l=40n nfin=2
Nso_load_o pgate so_mir vdd vdd pmos_lvt l=40n nfin=2
Cso_miller pgate prep {20f*cpass} $ splits the poles of pgate and prep
Cpgate pgate vdd {200f*cpass}

* reference sink, fed by a copy of the reference source
Nsource_copy pcopy pgate vdd vdd pmos_lvt l=100n nfin=16 $ unit of the sources
Nrep_copy pcopy vss smid vdd pmos_slvt l=20n nfin=2 $ an eighth of the steering switch
Nrep_sink smid vdd nref vss nmos_slvt l=20n nfin=1 $ an eighth of the steering switch
Nref_sink nref ngate vss vss nmos_lvt l=100n nfin=4 $ unit of the sinks
Nsa_tail sa_tail ibias vss vss nmos_lvt l=100n nfin=1 $ quarter unit: about 2 uA of tail
Nsa_in_p sa_mir smid sa_tail vss nmos_slvt l=40n nfin=2 $ slvt: works at vctrl of 0.25 V
Nsa_in_n ngate vctrl sa_tail vss nmos_slvt l=40n nfin=2
Nsa_load_d sa_mir sa_mir vdd vdd pmos_lvt l=40n nfin=2
Nsa_load_o ngate sa_mir vdd vdd pmos_lvt l=40n nfin=2
Csa_miller ngate smid {20f*cpass} $ splits the poles of ngate and smid
Cngate ngate vss {200f*cpass}

* sink units, 8 x ibias
Nsink0 sink ngate vss vss nmos_lvt l=100n nfin=4 $ 4 fins at 100 nm: about 8 uA, long for output resistance
Nsink1 sink ngate vss vss nmos_lvt l=100n nfin=4
Nsink2 sink ngate vss vss nmos_lvt l=100n nfin=4
Nsink3 sink ngate vss vss nmos_lvt l=100n nfin=4
Nsink4 sink ngate vss vss nmos_lvt l=100n nfin=4
Nsink5 sink ngate vss vss nmos_lvt l=100n nfin=4
Nsink6 sink ngate vss vss nmos_lvt l=100n nfin=4
Nsink7 sink ngate vss vss nmos_lvt l=100n nfin=4

* source units, 8 x ibias
Nsource0 source pgate vdd vdd pmos_lvt l=100n nfin=16 $ 16 fins: low overdrive leaves headroom with vctrl at 0.45 V
Nsource1 source pgate vdd vdd pmos_lvt l=100n nfin=16
Nsource2 source pgate vdd vdd pmos_lvt l=100n nfin=16
Nsource3 source pgate vdd vdd pmos_lvt l=100n nfin=16
Nsource4 source pgate vdd vdd pmos_lvt l=100n nfin=16
Nsource5 source pgate vdd vdd pmos_lvt l=100n nfin=16
Nsource6 source pgate vdd vdd pmos_lvt l=100n nfin=16
Nsource7 source pgate vdd vdd pmos_lvt l=100n nfin=16

* steering switches
* The gates see only vdd less vctrl (NMOS) or vctrl (PMOS), so the switches are slvt.
Nsteer_dn vctrl dn sink vss nmos_slvt l=20n nfin=8
Nsteer_dnb dump dnb sink vss nmos_slvt l=20n nfin=8 $ matches the vctrl side
Nsteer_up vctrl upb source vdd pmos_slvt l=20n nfin=16
Nsteer_upb dump up source vdd pmos_slvt l=20n nfin=16 $ matches the vctrl side

* dump follower
* An NMOS-input pair on slvt keeps the follower working down to vctrl of about 0.25 V.
Nota_tail ota_tail ibias vss vss nmos_lvt l=100n nfin=4 $ one unit: about 8 uA of tail
Nota_in_p ota_mir vctrl ota_tail vss nmos_slvt l=40n nfin=4 $ 4 fins: gm for a fast follower
Nota_in_n dump dump ota_tail vss nmos_slvt l=40n nfin=4 $ matches the vctrl side
Nota_load_d ota_mir ota_mir vdd vdd pmos_lvt l=40n nfin=4 $ 4 fins: mirror load
Nota_load_o dump ota_mir vdd vdd pmos_lvt l=40n nfin=4 $ 4 fins: mirror load
* The dump node only has to stay near vctrl through a pulse, so a reservoir helps more than speed.
Cdump dump vss {120f*cpass}

* bleed DAC bias, 2 uA through 96-fin diodes, so a 3-high stack of single fins carries about 7.5 nA
Ndac_ref_n dac_nref pref vdd vdd pmos_lvt l=100n nfin=2 $ the size of the pref diode: 2 uA into the NMOS diode
Ndac_ref_p dac_pref ibias vss vss nmos_lvt l=100n nfin=1 $ quarter of the sink unit: 2 uA out of the PMOS diode
Ndac_ndiode dac_nref dac_nref vss vss nmos_lvt l=100n nfin=96 $ 96 fins: sets the unit near 7.5 nA, under 0.6 ps at ss where the pump is weakest
Ndac_pdiode dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=96 $ 96 fins: sets the unit near 7.5 nA, under 0.6 ps at ss where the pump is weakest

* bleed sources, on for positive codes; the logic decodes the trim code into these group enables
Nbsw_a vctrl src_a_n bsrc_a_y vdd pmos_sram l=20n nfin=1 $ sram flavour: low leakage, the current is only nA
Nbsw_b vctrl src_b_n bsrc_b_y vdd pmos_sram l=20n nfin=1
Nbsw_c vctrl src_c_n bsrc_c_y vdd pmos_sram l=20n nfin=1
Nbsw_1 vctrl src_1_n bsrc_1_y vdd pmos_sram l=20n nfin=1
Nbsw_0 vctrl src_0_n bsrc_0_y vdd pmos_sram l=20n nfin=1
* units: three single fins in series each, to average their mismatch
Nbsrc_a0_1 bsrc_a0_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_a0_2 bsrc_a0_s2 dac_pref bsrc_a0_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_a0_3 bsrc_a_y dac_pref bsrc_a0_s2 vdd pmos_lvt l=100n nfin=1
Nbsrc_a1_1 bsrc_a1_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_a1_2 bsrc_a1_s2 dac_pref bsrc_a1_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_a1_3 bsrc_a_y dac_pref bsrc_a1_s2 vdd pmos_lvt l=100n nfin=1
Nbsrc_a2_1 bsrc_a2_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_a2_2 bsrc_a2_s2 dac_pref bsrc_a2_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_a2_3 bsrc_a_y dac_pref bsrc_a2_s2 vdd pmos_lvt l=100n nfin=1
Nbsrc_a3_1 bsrc_a3_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_a3_2 bsrc_a3_s2 dac_pref bsrc_a3_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_a3_3 bsrc_a_y dac_pref bsrc_a3_s2 vdd pmos_lvt l=100n nfin=1
Nbsrc_b0_1 bsrc_b0_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_b0_2 bsrc_b0_s2 dac_pref bsrc_b0_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_b0_3 bsrc_b_y dac_pref bsrc_b0_s2 vdd pmos_lvt l=100n nfin=1
Nbsrc_b1_1 bsrc_b1_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_b1_2 bsrc_b1_s2 dac_pref bsrc_b1_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_b1_3 bsrc_b_y dac_pref bsrc_b1_s2 vdd pmos_lvt l=100n nfin=1
Nbsrc_b2_1 bsrc_b2_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_b2_2 bsrc_b2_s2 dac_pref bsrc_b2_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_b2_3 bsrc_b_y dac_pref bsrc_b2_s2 vdd pmos_lvt l=100n nfin=1
Nbsrc_b3_1 bsrc_b3_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_b3_2 bsrc_b3_s2 dac_pref bsrc_b3_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_b3_3 bsrc_b_y dac_pref bsrc_b3_s2 vdd pmos_lvt l=100n nfin=1
Nbsrc_c0_1 bsrc_c0_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_c0_2 bsrc_c0_s2 dac_pref bsrc_c0_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_c0_3 bsrc_c_y dac_pref bsrc_c0_s2 vdd pmos_lvt l=100n nfin=1
Nbsrc_c1_1 bsrc_c1_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_c1_2 bsrc_c1_s2 dac_pref bsrc_c1_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_c1_3 bsrc_c_y dac_pref bsrc_c1_s2 vdd pmos_lvt l=100n nfin=1
Nbsrc_c2_1 bsrc_c2_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_c2_2 bsrc_c2_s2 dac_pref bsrc_c2_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_c2_3 bsrc_c_y dac_pref bsrc_c2_s2 vdd pmos_lvt l=100n nfin=1
Nbsrc_c3_1 bsrc_c3_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_c3_2 bsrc_c3_s2 dac_pref bsrc_c3_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_c3_3 bsrc_c_y dac_pref bsrc_c3_s2 vdd pmos_lvt l=100n nfin=1
Nbsrc_10_1 bsrc_10_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_10_2 bsrc_10_s2 dac_pref bsrc_10_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_10_3 bsrc_1_y dac_pref bsrc_10_s2 vdd pmos_lvt l=100n nfin=1
Nbsrc_11_1 bsrc_11_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_11_2 bsrc_11_s2 dac_pref bsrc_11_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_11_3 bsrc_1_y dac_pref bsrc_11_s2 vdd pmos_lvt l=100n nfin=1
Nbsrc_00_1 bsrc_00_s1 dac_pref vdd vdd pmos_lvt l=100n nfin=1
Nbsrc_00_2 bsrc_00_s2 dac_pref bsrc_00_s1 vdd pmos_lvt l=100n nfin=1
Nbsrc_00_3 bsrc_0_y dac_pref bsrc_00_s2 vdd pmos_lvt l=100n nfin=1

* bleed sinks, on for negative codes
Nbsk_a vctrl snk_a bsnk_a_y vss nmos_sram l=20n nfin=1 $ sram flavour: low leakage, the current is only nA
Nbsk_b vctrl snk_b bsnk_b_y vss nmos_sram l=20n nfin=1
Nbsk_c vctrl snk_c bsnk_c_y vss nmos_sram l=20n nfin=1
Nbsk_1 vctrl snk_1 bsnk_1_y vss nmos_sram l=20n nfin=1
Nbsk_0 vctrl snk_0 bsnk_0_y vss nmos_sram l=20n nfin=1
Nbsk_e vctrl snk_e bsnk_e_y vss nmos_sram l=20n nfin=1 $ the extra unit of every negative code
Nbsnk_a0_1 bsnk_a0_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_a0_2 bsnk_a0_s2 dac_nref bsnk_a0_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_a0_3 bsnk_a_y dac_nref bsnk_a0_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_a1_1 bsnk_a1_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_a1_2 bsnk_a1_s2 dac_nref bsnk_a1_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_a1_3 bsnk_a_y dac_nref bsnk_a1_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_a2_1 bsnk_a2_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_a2_2 bsnk_a2_s2 dac_nref bsnk_a2_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_a2_3 bsnk_a_y dac_nref bsnk_a2_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_a3_1 bsnk_a3_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_a3_2 bsnk_a3_s2 dac_nref bsnk_a3_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_a3_3 bsnk_a_y dac_nref bsnk_a3_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_b0_1 bsnk_b0_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_b0_2 bsnk_b0_s2 dac_nref bsnk_b0_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_b0_3 bsnk_b_y dac_nref bsnk_b0_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_b1_1 bsnk_b1_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_b1_2 bsnk_b1_s2 dac_nref bsnk_b1_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_b1_3 bsnk_b_y dac_nref bsnk_b1_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_b2_1 bsnk_b2_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_b2_2 bsnk_b2_s2 dac_nref bsnk_b2_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_b2_3 bsnk_b_y dac_nref bsnk_b2_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_b3_1 bsnk_b3_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_b3_2 bsnk_b3_s2 dac_nref bsnk_b3_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_b3_3 bsnk_b_y dac_nref bsnk_b3_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_c0_1 bsnk_c0_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_c0_2 bsnk_c0_s2 dac_nref bsnk_c0_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_c0_3 bsnk_c_y dac_nref bsnk_c0_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_c1_1 bsnk_c1_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_c1_2 bsnk_c1_s2 dac_nref bsnk_c1_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_c1_3 bsnk_c_y dac_nref bsnk_c1_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_c2_1 bsnk_c2_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_c2_2 bsnk_c2_s2 dac_nref bsnk_c2_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_c2_3 bsnk_c_y dac_nref bsnk_c2_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_c3_1 bsnk_c3_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_c3_2 bsnk_c3_s2 dac_nref bsnk_c3_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_c3_3 bsnk_c_y dac_nref bsnk_c3_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_10_1 bsnk_10_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_10_2 bsnk_10_s2 dac_nref bsnk_10_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_10_3 bsnk_1_y dac_nref bsnk_10_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_11_1 bsnk_11_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_11_2 bsnk_11_s2 dac_nref bsnk_11_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_11_3 bsnk_1_y dac_nref bsnk_11_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_00_1 bsnk_00_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_00_2 bsnk_00_s2 dac_nref bsnk_00_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_00_3 bsnk_0_y dac_nref bsnk_00_s2 vss nmos_lvt l=100n nfin=1
Nbsnk_e0_1 bsnk_e0_s1 dac_nref vss vss nmos_lvt l=100n nfin=1
Nbsnk_e0_2 bsnk_e0_s2 dac_nref bsnk_e0_s1 vss nmos_lvt l=100n nfin=1
Nbsnk_e0_3 bsnk_e_y dac_nref bsnk_e0_s2 vss nmos_lvt l=100n nfin=1

* wire loads
Cw_pref pref vss {cwire*cpass}
Cw_prep prep vss {cwire*cpass}
Cw_srep srep vss {cwire*cpass}
Cw_pgate pgate vss {cwire*cpass}
Cw_so_tail so_tail vss {cwire*cpass}
Cw_so_mir so_mir vss {cwire*cpass}
Cw_pcopy pcopy vss {cwire*cpass}
Cw_smid smid vss {cwire*cpass}
Cw_nref nref vss {cwire*cpass}
Cw_ngate ngate vss {cwire*cpass}
Cw_sa_tail sa_tail vss {cwire*cpass}
Cw_sa_mir sa_mir vss {cwire*cpass}
Cw_sink sink vss {cwire*cpass}
Cw_source source vss {cwire*cpass}
Cw_dump dump vss {cwire*cpass}
Cw_ota_tail ota_tail vss {cwire*cpass}
Cw_ota_mir ota_mir vss {cwire*cpass}
Cw_dac_nref dac_nref vss {cwire*cpass}
Cw_dac_pref dac_pref vss {cwire*cpass}
Cw_bsrc_a_y bsrc_a_y vss {cwire*cpass}
Cw_bsrc_b_y bsrc_b_y vss {cwire*cpass}
Cw_bsrc_c_y bsrc_c_y vss {cwire*cpass}
Cw_bsrc_1_y bsrc_1_y vss {cwire*cpass}
Cw_bsrc_0_y bsrc_0_y vss {cwire*cpass}
Cw_bsrc_a0_s1 bsrc_a0_s1 vss {cwire*cpass}
Cw_bsrc_a0_s2 bsrc_a0_s2 vss {cwire*cpass}
Cw_bsrc_a1_s1 bsrc_a1_s1 vss {cwire*cpass}
Cw_bsrc_a1_s2 bsrc_a1_s2 vss {cwire*cpass}
Cw_bsrc_a2_s1 bsrc_a2_s1 vss {cwire*cpass}
Cw_bsrc_a2_s2 bsrc_a2_s2 vss {cwire*cpass}
Cw_bsrc_a3_s1 bsrc_a3_s1 vss {cwire*cpass}
Cw_bsrc_a3_s2 bsrc_a3_s2 vss {cwire*cpass}
Cw_bsrc_b0_s1 bsrc_b0_s1 vss {cwire*cpass}
Cw_bsrc_b0_s2 bsrc_b0_s2 vss {cwire*cpass}
Cw_bsrc_b1_s1 bsrc_b1_s1 vss {cwire*cpass}
Cw_bsrc_b1_s2 bsrc_b1_s2 vss {cwire*cpass}
Cw_bsrc_b2_s1 bsrc_b2_s1 vss {cwire*cpass}
Cw_bsrc_b2_s2 bsrc_b2_s2 vss {cwire*cpass}
Cw_bsrc_b3_s1 bsrc_b3_s1 vss {cwire*cpass}
Cw_bsrc_b3_s2 bsrc_b3_s2 vss {cwire*cpass}
Cw_bsrc_c0_s1 bsrc_c0_s1 vss {cwire*cpass}
Cw_bsrc_c0_s2 bsrc_c0_s2 vss {cwire*cpass}
Cw_bsrc_c1_s1 bsrc_c1_s1 vss {cwire*cpass}
Cw_bsrc_c1_s2 bsrc_c1_s2 vss {cwire*cpass}
Cw_bsrc_c2_s1 bsrc_c2_s1 vss {cwire*cpass}
Cw_bsrc_c2_s2 bsrc_c2_s2 vss {cwire*cpass}
Cw_bsrc_c3_s1 bsrc_c3_s1 vss {cwire*cpass}
Cw_bsrc_c3_s2 bsrc_c3_s2 vss {cwire*cpass}
Cw_bsrc_10_s1 bsrc_10_s1 vss {cwire*cpass}
Cw_bsrc_10_s2 bsrc_10_s2 vss {cwire*cpass}
Cw_bsrc_11_s1 bsrc_11_s1 vss {cwire*cpass}
Cw_bsrc_11_s2 bsrc_11_s2 vss {cwire*cpass}
Cw_bsrc_00_s1 bsrc_00_s1 vss {cwire*cpass}
Cw_bsrc_00_s2 bsrc_00_s2 vss {cwire*cpass}
Cw_bsnk_a_y bsnk_a_y vss {cwire*cpass}
Cw_bsnk_b_y bsnk_b_y vss {cwire*cpass}
Cw_bsnk_c_y bsnk_c_y vss {cwire*cpass}
Cw_bsnk_1_y bsnk_1_y vss {cwire*cpass}
Cw_bsnk_0_y bsnk_0_y vss {cwire*cpass}
Cw_bsnk_e_y bsnk_e_y vss {cwire*cpass}
Cw_bsnk_a0_s1 bsnk_a0_s1 vss {cwire*cpass}
Cw_bsnk_a0_s2 bsnk_a0_s2 vss {cwire*cpass}
Cw_bsnk_a1_s1 bsnk_a1_s1 vss {cwire*cpass}
Cw_bsnk_a1_s2 bsnk_a1_s2 vss {cwire*cpass}
Cw_bsnk_a2_s1 bsnk_a2_s1 vss {cwire*cpass}
Cw_bsnk_a2_s2 bsnk_a2_s2 vss {cwire*cpass}
Cw_bsnk_a3_s1 bsnk_a3_s1 vss {cwire*cpass}
Cw_bsnk_a3_s2 bsnk_a3_s2 vss {cwire*cpass}
Cw_bsnk_b0_s1 bsnk_b0_s1 vss {cwire*cpass}
Cw_bsnk_b0_s2 bsnk_b0_s2 vss {cwire*cpass}
Cw_bsnk_b1_s1 bsnk_b1_s1 vss {cwire*cpass}
Cw_bsnk_b1_s2 bsnk_b1_s2 vss {cwire*cpass}
Cw_bsnk_b2_s1 bsnk_b2_s1 vss {cwire*cpass}
Cw_bsnk_b2_s2 bsnk_b2_s2 vss {cwire*cpass}
Cw_bsnk_b3_s1 bsnk_b3_s1 vss {cwire*cpass}
Cw_bsnk_b3_s2 bsnk_b3_s2 vss {cwire*cpass}
Cw_bsnk_c0_s1 bsnk_c0_s1 vss {cwire*cpass}
Cw_bsnk_c0_s2 bsnk_c0_s2 vss {cwire*cpass}
Cw_bsnk_c1_s1 bsnk_c1_s1 vss {cwire*cpass}
Cw_bsnk_c1_s2 bsnk_c1_s2 vss {cwire*cpass}
Cw_bsnk_c2_s1 bsnk_c2_s1 vss {cwire*cpass}
Cw_bsnk_c2_s2 bsnk_c2_s2 vss {cwire*cpass}
Cw_bsnk_c3_s1 bsnk_c3_s1 vss {cwire*cpass}
Cw_bsnk_c3_s2 bsnk_c3_s2 vss {cwire*cpass}
Cw_bsnk_10_s1 bsnk_10_s1 vss {cwire*cpass}
Cw_bsnk_10_s2 bsnk_10_s2 vss {cwire*cpass}
Cw_bsnk_11_s1 bsnk_11_s1 vss {cwire*cpass}
Cw_bsnk_11_s2 bsnk_11_s2 vss {cwire*cpass}
Cw_bsnk_00_s1 bsnk_00_s1 vss {cwire*cpass}
Cw_bsnk_00_s2 bsnk_00_s2 vss {cwire*cpass}
Cw_bsnk_e0_s1 bsnk_e0_s1 vss {cwire*cpass}
Cw_bsnk_e0_s2 bsnk_e0_s2 vss {cwire*cpass}
.ends cp
