* Current-steering charge pump with an OTA-held dump node and a signed bleed DAC
.subckt cp vdd vss up upb dn dnb vctrl ibias src_a_n src_b_n src_c_n src_1_n src_0_n snk_a snk_b snk_c snk_1 snk_0 snk_e

* input diode
* Every copy that sets a loop quantity has repeated instances on both sides, because each instance
* takes its own threshold offset whatever its size.
Nbias_diode_1 ibias ibias vss vss nmos_slvt l=1400n nfin=1 $ slvt at 1.4 um: gm/Id near 10 at tt, and ibias stays near 0.40 V at ss
Nbias_diode_2 ibias ibias vss vss nmos_slvt l=1400n nfin=1
Nbias_diode_3 ibias ibias vss vss nmos_slvt l=1400n nfin=1
Nbias_diode_4 ibias ibias vss vss nmos_slvt l=1400n nfin=1
Nbias_diode_5 ibias ibias vss vss nmos_slvt l=1400n nfin=1
Nbias_diode_6 ibias ibias vss vss nmos_slvt l=1400n nfin=1
Nbias_diode_7 ibias ibias vss vss nmos_slvt l=1400n nfin=1
Nbias_diode_8 ibias ibias vss vss nmos_slvt l=1400n nfin=1
Nbias_diode_9 ibias ibias vss vss nmos_slvt l=1400n nfin=1
Nbias_diode_10 ibias ibias vss vss nmos_slvt l=1400n nfin=1
Nbias_diode_11 ibias ibias vss vss nmos_slvt l=1400n nfin=1
Nbias_diode_12 ibias ibias vss vss nmos_slvt l=1400n nfin=1
Nbias_diode_13 ibias ibias vss vss nmos_slvt l=1400n nfin=1
Nbias_diode_14 ibias ibias vss vss nmos_slvt l=1400n nfin=1
Nbias_diode_15 ibias ibias vss vss nmos_slvt l=1400n nfin=1
Nbias_diode_16 ibias ibias vss vss nmos_slvt l=1400n nfin=1

* pref, for the bleed DAC and the tails
Nbias_ref_1 pref ibias vss vss nmos_slvt l=1050n nfin=1 $ shorter than the diode: 4.7 uA into pref
Nbias_ref_2 pref ibias vss vss nmos_slvt l=1050n nfin=1
Nbias_ref_3 pref ibias vss vss nmos_slvt l=1050n nfin=1
Nbias_ref_4 pref ibias vss vss nmos_slvt l=1050n nfin=1
Nbias_ref_5 pref ibias vss vss nmos_slvt l=1050n nfin=1
Nbias_ref_6 pref ibias vss vss nmos_slvt l=1050n nfin=1
Nbias_ref_7 pref ibias vss vss nmos_slvt l=1050n nfin=1
Nbias_ref_8 pref ibias vss vss nmos_slvt l=1050n nfin=1
Nbias_pdiode_1 pref pref vdd vdd pmos_slvt l=300n nfin=1
Nbias_pdiode_2 pref pref vdd vdd pmos_slvt l=300n nfin=1
Nbias_pdiode_3 pref pref vdd vdd pmos_slvt l=300n nfin=1
Nbias_pdiode_4 pref pref vdd vdd pmos_slvt l=300n nfin=1
Nbias_pdiode_5 pref pref vdd vdd pmos_slvt l=300n nfin=1
Nbias_pdiode_6 pref pref vdd vdd pmos_slvt l=300n nfin=1
Nbias_pdiode_7 pref pref vdd vdd pmos_slvt l=300n nfin=1
Nbias_pdiode_8 pref pref vdd vdd pmos_slvt l=300n nfin=1

* tail bias
* The tails run in weak inversion from a diode of their own, because at vctrl of 0.25 V the dump
* follower's tail has about 50 mV across it.
Ntail_copy tbias pref vdd vdd pmos_slvt l=300n nfin=3 $ three pref units: 1.8 uA
Ntail_diode tbias tbias vss vss nmos_lvt l=100n nfin=1

* The two OTAs below read vctrl itself. A 40 ns low-pass in front of them put its 200 fF beside
* C_int through the resistor, an eighth more capacitance for slow moves than for a step,
* and the loop settled about a tenth slower than the model with a slow tail (failure notes).

* reference source
* Cascodes leave no headroom under the units at 0.665 V with vctrl up to 0.45 V. Each reference
* unit runs instead behind an eighth-size replica of its steering switch, whose far end an OTA holds,
* so the units see their reference's drain voltage at any corner.
* The OTA's output cannot fall much under its tail, which sits a slvt gate drop under vctrl, so a
* follower shifts it down onto pgate, which then reaches the level the sources need at ss with vctrl
* at 0.45 V.
* The OTA holds prep near vctrl, with a fifth of its pair on ibias. The reference source then sees
* nearly its units' drain voltage, while Ncopy's drain stays clear of its own saturation edge at
* vctrl of 0.25 V.
Ncopy_1 prep ibias vss vss nmos_slvt l=2800n nfin=1 $ twice as long as the diode and twice as many: 7.1 uA into the reference
Ncopy_2 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_3 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_4 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_5 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_6 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_7 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_8 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_9 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_10 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_11 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_12 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_13 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_14 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_15 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_16 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_17 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_18 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_19 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_20 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_21 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_22 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_23 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_24 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_25 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_26 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_27 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_28 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_29 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_30 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_31 prep ibias vss vss nmos_slvt l=2800n nfin=1
Ncopy_32 prep ibias vss vss nmos_slvt l=2800n nfin=1
Nrep_source prep vss srep vdd pmos_slvt l=20n nfin=2 $ an eighth of the steering switch
Nref_source_1 srep pgate vdd vdd pmos_slvt l=1000n nfin=1 $ gm/Id near 10 at tt: the sources stay near saturation at ss with vctrl at 0.45 V
Nref_source_2 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_3 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_4 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_5 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_6 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_7 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_8 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_9 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_10 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_11 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_12 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_13 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_14 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_15 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_16 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_17 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_18 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_19 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_20 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_21 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_22 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_23 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nref_source_24 srep pgate vdd vdd pmos_slvt l=1000n nfin=1
Nso_tail so_tail tbias vss vss nmos_lvt l=100n nfin=1 $ about 2 uA of tail
* The pair and loads are repeated instances to hold the OTA's offset down.
Nso_in_p_1 so_mir prep so_tail vss nmos_slvt l=40n nfin=1 $ slvt: works at vctrl of 0.25 V
Nso_in_p_2 so_mir prep so_tail vss nmos_slvt l=40n nfin=1
Nso_in_p_3 so_mir prep so_tail vss nmos_slvt l=40n nfin=1
Nso_in_p_4 so_mir prep so_tail vss nmos_slvt l=40n nfin=1
Nso_in_p_5 so_mir prep so_tail vss nmos_slvt l=40n nfin=1
Nso_in_n_1 so_out vctrl so_tail vss nmos_slvt l=40n nfin=1 $ four fifths of the pair on vctrl
Nso_in_n_2 so_out vctrl so_tail vss nmos_slvt l=40n nfin=1
Nso_in_n_3 so_out vctrl so_tail vss nmos_slvt l=40n nfin=1
Nso_in_n_4 so_out vctrl so_tail vss nmos_slvt l=40n nfin=1
Nso_in_m so_out ibias so_tail vss nmos_slvt l=40n nfin=1
Nso_load_d_1 so_mir so_mir vdd vdd pmos_lvt l=40n nfin=1
Nso_load_d_2 so_mir so_mir vdd vdd pmos_lvt l=40n nfin=1
Nso_load_d_3 so_mir so_mir vdd vdd pmos_lvt l=40n nfin=1
Nso_load_o_1 so_out so_mir vdd vdd pmos_lvt l=40n nfin=1
Nso_load_o_2 so_out so_mir vdd vdd pmos_lvt l=40n nfin=1
Nso_load_o_3 so_out so_mir vdd vdd pmos_lvt l=40n nfin=1
Nso_follow vdd so_out pgate vss nmos_slvt l=40n nfin=4 $ 0.15 to 0.2 V down
Nso_follow_tail pgate tbias vss vss nmos_lvt l=100n nfin=1
* so_out is the loop's dominant pole. pgate, under about 200 source fins of 1 um, and prep lie
* well above it; with 200 fF here and a Miller capacitor from so_out to prep, the loop rang without
* end after a 10 mV step of vctrl (failure notes).
Cso_out so_out vdd {5p*cpass} $ 5 pF: settles a 4% step of ibias in about 40 ns at tt without ringing

* reference sink, fed by a copy of the reference source
Nsource_copy_1 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1 $ as the reference source
Nsource_copy_2 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_3 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_4 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_5 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_6 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_7 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_8 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_9 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_10 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_11 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_12 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_13 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_14 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_15 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_16 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_17 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_18 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_19 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_20 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_21 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_22 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_23 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nsource_copy_24 pcopy pgate vdd vdd pmos_slvt l=1000n nfin=1
Nrep_copy pcopy vss smid vdd pmos_slvt l=20n nfin=2 $ an eighth of the steering switch
Nrep_sink smid vdd nref vss nmos_slvt l=20n nfin=1 $ an eighth of the steering switch
Nref_sink_1 nref ngate vss vss nmos_slvt l=3000n nfin=1 $ gm/Id near 9 at tt: the sinks stay near saturation at ss with vctrl at 0.25 V
Nref_sink_2 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_3 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_4 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_5 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_6 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_7 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_8 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_9 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_10 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_11 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_12 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_13 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_14 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_15 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_16 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_17 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_18 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_19 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_20 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_21 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_22 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_23 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nref_sink_24 nref ngate vss vss nmos_slvt l=3000n nfin=1
Nsa_tail sa_tail tbias vss vss nmos_lvt l=100n nfin=1 $ about 2 uA of tail
* The pair and loads are repeated instances to hold the OTA's offset down.
Nsa_in_p_1 sa_mir smid sa_tail vss nmos_slvt l=40n nfin=1 $ slvt: works at vctrl of 0.25 V
Nsa_in_p_2 sa_mir smid sa_tail vss nmos_slvt l=40n nfin=1
Nsa_in_p_3 sa_mir smid sa_tail vss nmos_slvt l=40n nfin=1
Nsa_in_p_4 sa_mir smid sa_tail vss nmos_slvt l=40n nfin=1
Nsa_in_n_1 ngate vctrl sa_tail vss nmos_slvt l=40n nfin=1
Nsa_in_n_2 ngate vctrl sa_tail vss nmos_slvt l=40n nfin=1
Nsa_in_n_3 ngate vctrl sa_tail vss nmos_slvt l=40n nfin=1
Nsa_in_n_4 ngate vctrl sa_tail vss nmos_slvt l=40n nfin=1
Nsa_load_d_1 sa_mir sa_mir vdd vdd pmos_lvt l=40n nfin=1
Nsa_load_d_2 sa_mir sa_mir vdd vdd pmos_lvt l=40n nfin=1
Nsa_load_d_3 sa_mir sa_mir vdd vdd pmos_lvt l=40n nfin=1
Nsa_load_o_1 ngate sa_mir vdd vdd pmos_lvt l=40n nfin=1
Nsa_load_o_2 ngate sa_mir vdd vdd pmos_lvt l=40n nfin=1
Nsa_load_o_3 ngate sa_mir vdd vdd pmos_lvt l=40n nfin=1
Csa_miller ngate smid {20f*cpass} $ splits the poles of ngate and smid
Cngate ngate vss {200f*cpass}

* sink units, 8 x ibias
Nsink_1 sink ngate vss vss nmos_slvt l=3000n nfin=8 $ eight reference fins
Nsink_2 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_3 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_4 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_5 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_6 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_7 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_8 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_9 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_10 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_11 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_12 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_13 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_14 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_15 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_16 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_17 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_18 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_19 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_20 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_21 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_22 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_23 sink ngate vss vss nmos_slvt l=3000n nfin=8
Nsink_24 sink ngate vss vss nmos_slvt l=3000n nfin=8

* source units, 8 x ibias
Nsource_1 source pgate vdd vdd pmos_slvt l=1000n nfin=8 $ eight reference fins
Nsource_2 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_3 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_4 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_5 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_6 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_7 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_8 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_9 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_10 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_11 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_12 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_13 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_14 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_15 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_16 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_17 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_18 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_19 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_20 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_21 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_22 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_23 source pgate vdd vdd pmos_slvt l=1000n nfin=8
Nsource_24 source pgate vdd vdd pmos_slvt l=1000n nfin=8

* steering switches
* The gates see only vdd less vctrl (NMOS) or vctrl (PMOS), so the switches are slvt.
Nsteer_dn vctrl dn sink vss nmos_slvt l=20n nfin=8
Nsteer_dnb dump dnb sink vss nmos_slvt l=20n nfin=8 $ matches the vctrl side
Nsteer_up vctrl upb source vdd pmos_slvt l=20n nfin=16
Nsteer_upb dump up_l source vdd pmos_slvt l=20n nfin=16 $ matches the vctrl side
* Each pair's vctrl switch moves before its dump switch on both edges, so the up and dn pulses
* gain and lose the same at their starts and ends. upb is up through one inverter, and dn's dump
* switch takes dnb, so the up side's dump switch takes upb through one more: on up's vctrl switch
* and dump switch straight from upb and up, both switches were off at the start of every up pulse
* and both on at its end, the other way round from the dn side, and the units, which now hold
* their current through those gaps, gave about 10.7 ps of up at tt (failure notes).
Ndrv_up_p up_l upb vdd vdd pmos_lvt l=20n nfin=2 $ as the detector's upb inverter
Ndrv_up_n up_l upb vss vss nmos_lvt l=20n nfin=2 $ as the detector's upb inverter
Ndum_up vdd up vdd vdd pmos_slvt l=20n nfin=16 $ keeps the gate load that up drove, so the detector's edges stay as they were

* dump follower
* An NMOS-input pair on slvt keeps the follower working down to vctrl of about 0.25 V.
Nota_tail ota_tail tbias vss vss nmos_lvt l=100n nfin=4 $ four tail units: about 7 uA
Nota_in_p ota_mir vctrl ota_tail vss nmos_slvt l=40n nfin=4 $ 4 fins: gm for a fast follower
Nota_in_n dump dump ota_tail vss nmos_slvt l=40n nfin=4 $ matches the vctrl side
Nota_load_d ota_mir ota_mir vdd vdd pmos_lvt l=40n nfin=4 $ 4 fins: mirror load
Nota_load_o dump ota_mir vdd vdd pmos_lvt l=40n nfin=4 $ 4 fins: mirror load
* The dump node only has to stay near vctrl through a pulse, so a reservoir helps more than speed.
Cdump dump vss {120f*cpass}

* bleed DAC bias, 4.7 uA through 256-fin diodes, so a 3-high stack of single fins carries about 7.5 nA
Ndac_ref_n_1 dac_nref pref vdd vdd pmos_slvt l=300n nfin=1 $ pref units: 4.7 uA into the NMOS diode
Ndac_ref_n_2 dac_nref pref vdd vdd pmos_slvt l=300n nfin=1
Ndac_ref_n_3 dac_nref pref vdd vdd pmos_slvt l=300n nfin=1
Ndac_ref_n_4 dac_nref pref vdd vdd pmos_slvt l=300n nfin=1
Ndac_ref_n_5 dac_nref pref vdd vdd pmos_slvt l=300n nfin=1
Ndac_ref_n_6 dac_nref pref vdd vdd pmos_slvt l=300n nfin=1
Ndac_ref_n_7 dac_nref pref vdd vdd pmos_slvt l=300n nfin=1
Ndac_ref_n_8 dac_nref pref vdd vdd pmos_slvt l=300n nfin=1
Ndac_ref_p_1 dac_pref ibias vss vss nmos_slvt l=1050n nfin=1 $ as Nbias_ref: 4.7 uA out of the PMOS diode
Ndac_ref_p_2 dac_pref ibias vss vss nmos_slvt l=1050n nfin=1
Ndac_ref_p_3 dac_pref ibias vss vss nmos_slvt l=1050n nfin=1
Ndac_ref_p_4 dac_pref ibias vss vss nmos_slvt l=1050n nfin=1
Ndac_ref_p_5 dac_pref ibias vss vss nmos_slvt l=1050n nfin=1
Ndac_ref_p_6 dac_pref ibias vss vss nmos_slvt l=1050n nfin=1
Ndac_ref_p_7 dac_pref ibias vss vss nmos_slvt l=1050n nfin=1
Ndac_ref_p_8 dac_pref ibias vss vss nmos_slvt l=1050n nfin=1
* The units sit in weak inversion, where their current moves by about 3% for each mV on their
* diode, so each diode is thirty-two instances.
Ndac_ndiode_1 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8 $ 8 fins: the unit near 7.5 nA, under 0.6 ps at ss where the pump is weakest
Ndac_ndiode_2 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_3 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_4 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_5 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_6 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_7 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_8 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_9 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_10 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_11 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_12 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_13 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_14 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_15 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_16 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_17 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_18 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_19 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_20 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_21 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_22 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_23 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_24 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_25 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_26 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_27 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_28 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_29 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_30 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_31 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_ndiode_32 dac_nref dac_nref vss vss nmos_lvt l=100n nfin=8
Ndac_pdiode_1 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8 $ 8 fins: the unit near 7.5 nA, under 0.6 ps at ss where the pump is weakest
Ndac_pdiode_2 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_3 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_4 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_5 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_6 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_7 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_8 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_9 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_10 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_11 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_12 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_13 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_14 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_15 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_16 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_17 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_18 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_19 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_20 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_21 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_22 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_23 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_24 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_25 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_26 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_27 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_28 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_29 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_30 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_31 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8
Ndac_pdiode_32 dac_pref dac_pref vdd vdd pmos_lvt l=100n nfin=8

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
Cw_tbias tbias vss {cwire*cpass}
Cw_prep prep vss {cwire*cpass}
Cw_srep srep vss {cwire*cpass}
Cw_pgate pgate vss {cwire*cpass}
Cw_so_out so_out vss {cwire*cpass}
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
Cw_up_l up_l vss {cwire*cpass}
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
