* Behavioural model of mdll_core: Verilog-A ring, XSPICE logic, pump and filter as plain elements

* Backward Euler throughout, and no truncation-error control on the model's own capacitors. The
* trapezoidal rule rang after every switch of a stage's current, which put 0.03 to 0.07 ps of
* numerical jitter on each ring period. Every current in the model is piecewise constant or a
* bridge's straight ramp, with its corners on time points, so backward Euler integrates it
* exactly. maxord=1 also holds under a later .options method=trap.
.options maxord=1 xtrtol=1000

.subckt mdll_model vdd vss ref_in clk_out mon_clk clk_ref early vctrl
+ b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 src_a_n src_b_n src_c_n src_1_n src_0_n snk_a snk_b snk_c snk_1 snk_0 snk_e
+ inj_en preset cp_en enb rstb
+ params: fscale=1 stuck=0 offset=0 resolution=1e-13 pump=1

* Every model_* parameter and the ring_table model come from behav::fit. The elements below are
* fitted values at the corner, so none of them carries cpass or rpass again.

* bridges in
* The line's stages land each edge on a time point just past half swing, and the bench's reference
* has a corner there too, so every bridge switches on the time point of the crossing itself.
.model model_sense adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
asense [ref_in rstb inj_en cp_en n0 n1 n2 n3 n4 vdd]
+ [d_ref_in d_rstb d_inj_en d_cp_en d_n0 d_n1 d_n2 d_n3 d_n4 d_one] model_sense
asense_ring [ring_p] [d_ring] model_sense

* Gates, flops and bridges of 1 ps, the least delay that XSPICE takes (it raises a smaller one to
* 1 ps with a warning).
.model model_inverter d_inverter(rise_delay=1e-12 fall_delay=1e-12)
.model model_and d_and(rise_delay=1e-12 fall_delay=1e-12)
.model model_or d_or(rise_delay=1e-12 fall_delay=1e-12)
.model model_nand d_nand(rise_delay=1e-12 fall_delay=1e-12)
.model model_nor d_nor(rise_delay=1e-12 fall_delay=1e-12)
.model model_xnor d_xnor(rise_delay=1e-12 fall_delay=1e-12)
.model model_flop d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
.model model_toggle d_tff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12 ic=0 rise_delay=1e-12 fall_delay=1e-12)
ainvert_rstb d_rstb d_reset model_inverter

* reference buffer
* ref's rising edge waits on refbuf's ramp, whose capacitor n4, n1 and n0 switch. Each of their eight
* settings (behav::ramp_code) has a path of its own with its fitted delays, and only the path of the
* setting in use sees ref_in. pre rises after ref_in and falls when the ramp crosses, just before ref
* rises. Every fitted delay runs from the crossing of ref_in, so each buffer leaves out the 1 ps gates
* and bridges on its path.

* setting in use
aramp0 [d_ref_in ~d_n4 ~d_n1 ~d_n0] d_in0 model_and
aramp1 [d_ref_in ~d_n4 ~d_n1 d_n0] d_in1 model_and
aramp2 [d_ref_in ~d_n4 d_n1 ~d_n0] d_in2 model_and
aramp3 [d_ref_in ~d_n4 d_n1 d_n0] d_in3 model_and
aramp4 [d_ref_in d_n4 ~d_n1 ~d_n0] d_in4 model_and
aramp5 [d_ref_in d_n4 ~d_n1 d_n0] d_in5 model_and
aramp6 [d_ref_in d_n4 d_n1 ~d_n0] d_in6 model_and
aramp7 [d_ref_in d_n4 d_n1 d_n0] d_in7 model_and

* ref and the end of pre at each setting
.model model_ref0 d_buffer(rise_delay={model_t_ref_rise_0 - 3e-12} fall_delay={model_t_ref_fall_0 - 3e-12})
.model model_late0 d_buffer(rise_delay={model_t_pre_end_0 - 4e-12} fall_delay={model_t_ref_fall_0 - 4e-12})
.model model_ref1 d_buffer(rise_delay={model_t_ref_rise_1 - 3e-12} fall_delay={model_t_ref_fall_1 - 3e-12})
.model model_late1 d_buffer(rise_delay={model_t_pre_end_1 - 4e-12} fall_delay={model_t_ref_fall_1 - 4e-12})
.model model_ref2 d_buffer(rise_delay={model_t_ref_rise_2 - 3e-12} fall_delay={model_t_ref_fall_2 - 3e-12})
.model model_late2 d_buffer(rise_delay={model_t_pre_end_2 - 4e-12} fall_delay={model_t_ref_fall_2 - 4e-12})
.model model_ref3 d_buffer(rise_delay={model_t_ref_rise_3 - 3e-12} fall_delay={model_t_ref_fall_3 - 3e-12})
.model model_late3 d_buffer(rise_delay={model_t_pre_end_3 - 4e-12} fall_delay={model_t_ref_fall_3 - 4e-12})
.model model_ref4 d_buffer(rise_delay={model_t_ref_rise_4 - 3e-12} fall_delay={model_t_ref_fall_4 - 3e-12})
.model model_late4 d_buffer(rise_delay={model_t_pre_end_4 - 4e-12} fall_delay={model_t_ref_fall_4 - 4e-12})
.model model_ref5 d_buffer(rise_delay={model_t_ref_rise_5 - 3e-12} fall_delay={model_t_ref_fall_5 - 3e-12})
.model model_late5 d_buffer(rise_delay={model_t_pre_end_5 - 4e-12} fall_delay={model_t_ref_fall_5 - 4e-12})
.model model_ref6 d_buffer(rise_delay={model_t_ref_rise_6 - 3e-12} fall_delay={model_t_ref_fall_6 - 3e-12})
.model model_late6 d_buffer(rise_delay={model_t_pre_end_6 - 4e-12} fall_delay={model_t_ref_fall_6 - 4e-12})
.model model_ref7 d_buffer(rise_delay={model_t_ref_rise_7 - 3e-12} fall_delay={model_t_ref_fall_7 - 3e-12})
.model model_late7 d_buffer(rise_delay={model_t_pre_end_7 - 4e-12} fall_delay={model_t_ref_fall_7 - 4e-12})
aref0 d_in0 d_ref0 model_ref0
alate0 d_in0 d_late0 model_late0
aref1 d_in1 d_ref1 model_ref1
alate1 d_in1 d_late1 model_late1
aref2 d_in2 d_ref2 model_ref2
alate2 d_in2 d_late2 model_late2
aref3 d_in3 d_ref3 model_ref3
alate3 d_in3 d_late3 model_late3
aref4 d_in4 d_ref4 model_ref4
alate4 d_in4 d_late4 model_late4
aref5 d_in5 d_ref5 model_ref5
alate5 d_in5 d_late5 model_late5
aref6 d_in6 d_ref6 model_ref6
alate6 d_in6 d_late6 model_late6
aref7 d_in7 d_ref7 model_ref7
alate7 d_in7 d_late7 model_late7

* outputs, and clk_ref, which does not wait on the ramp
.model model_pre_start d_buffer(rise_delay={model_t_pre_start - 2e-12} fall_delay=1e-12)
.model model_clkbuf d_buffer(rise_delay={model_t_clk_rise - 2e-12} fall_delay={model_t_clk_fall - 2e-12})
aref [d_ref0 d_ref1 d_ref2 d_ref3 d_ref4 d_ref5 d_ref6 d_ref7] d_ref model_or
alate [d_late0 d_late1 d_late2 d_late3 d_late4 d_late5 d_late6 d_late7] d_ramp_below model_nor
apre_start d_ref_in d_pre_start model_pre_start
apre [d_pre_start d_ramp_below] d_pre model_and
aclkbuf d_ref_in d_clk_ref model_clkbuf

* squaring gate: fb is ring_p inverted, 1 ps (the bridge) and t_sq after ring_p crosses
.model model_sq d_inverter(rise_delay={model_t_sq} fall_delay={model_t_sq})
asq d_ring d_fb model_sq
asq_n d_ring d_ring_n model_inverter

* injection mux; the fitted delay of each path sits in its first NAND. sel and selb come from the
* select latch, which holds both high across each change, so the mux never sees both paths off.
.model model_mux_fb d_nand(rise_delay={model_t_mux_fb} fall_delay={model_t_mux_fb})
.model model_mux_ref d_nand(rise_delay={model_t_mux_ref} fall_delay={model_t_mux_ref})
amux_fb [d_fb d_selb] d_fb_select model_mux_fb
amux_ref [d_ref d_sel] d_ref_select model_mux_ref
amux [d_fb_select d_ref_select] d_mux model_nand

* ring start: stuck = 1 holds the line still until the second rise of rstb, stuck = 2 for ever
vfree free vss {stuck < 0.5 ? vdd : 0}
vlate late vss {stuck > 0.5 && stuck < 1.5 ? vdd : 0}
asense_start [free late] [d_free d_late] model_sense
arstb_first d_one d_rstb NULL NULL d_rstb_once NULL model_flop
arstb_second d_rstb_once d_rstb NULL NULL d_rstb_twice NULL model_flop
arestarted [d_rstb_twice d_late] d_restarted model_and
arun [d_free d_restarted] d_run model_or
agate_line [d_mux d_run] d_line model_and

* delay line
* Each stage's state is a 1 pF capacitor equal to its cnode, which fixes the slew, so it takes
* neither cpass nor a wire load. The first stage lands a time point just before the bridge's
* 2 ps ramp reaches its switching point, so ramp must match t_rise and t_fall of model_drive.
.model model_drive dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=2e-12 t_fall=2e-12)
.model stage_inverting delay_stage polarity=-1 cnode=1e-12 resolution={resolution}
.model stage_first delay_stage polarity=-1 cnode=1e-12 resolution={resolution} ramp=2e-12
adrive_line [d_line] [mux_p] model_drive
Ntune vdd vss vctrl b0 b1 b2 b3 b4 freq ring_table
Bdelay td vss V = max((1 / ({fscale} * v(freq)) - {model_t_fixed}) / {model_t_gain}, 1e-3)
Nstage1 vdd vss mux_p s1 td stage_first
Nstage2 vdd vss s1 s2 td stage_inverting
Nstage3 vdd vss s2 s3 td stage_inverting
Nstage4 vdd vss s3 ring_p td stage_inverting
Cstage1 s1 vss 1p
Cstage2 s2 vss 1p
Cstage3 s3 vss 1p
Cstage4 ring_p vss 1p

* output buffer, analog so that clk_out keeps the ring's timing exactly; its 1 pF makes the
* bench's 20 fF load a 2% change of slew
vdelay_out td_out vss {model_t_outbuf * 1e9}
* The output's edge is read by interpolation, never by a bridge, so its stage bounds no step.
.model stage_output delay_stage polarity=1 cnode=10e-12 land=0
Nout vdd vss ring_p clk_out td_out stage_output
Cout clk_out vss 10p

* select counter: counts the ring's falling fb edges from one. Like selcnt's clear, the load
* holds while sel waits for the injected edge (sel high, mux low), while force is high or while
* injection is off.
ainvert_fb d_fb d_count_clock model_inverter
ainvert_mux d_mux d_mux_low model_inverter
ainvert_inj d_inj_en d_inj_off model_inverter
awaiting [d_sel d_mux_low] d_waiting model_and
aload [d_waiting d_inj_off d_reset d_force] d_count_load model_or
acount0 d_one d_count_clock d_count_load NULL d_c0 NULL model_toggle
acount1 d_c0 d_count_clock NULL d_count_load d_c1 NULL model_toggle
acarry2 [d_c0 d_c1] d_carry2 model_and
acount2 d_carry2 d_count_clock NULL d_count_load d_c2 NULL model_toggle
acarry3 [d_c0 d_c1 d_c2] d_carry3 model_and
acount3 d_carry3 d_count_clock NULL d_count_load d_c3 NULL model_toggle
acarry4 [d_c0 d_c1 d_c2 d_c3] d_carry4 model_and
acount4 d_carry4 d_count_clock NULL d_count_load d_c4 NULL model_toggle
aequal0 [d_c0 d_n0] d_equal0 model_xnor
aequal1 [d_c1 d_n1] d_equal1 model_xnor
aequal2 [d_c2 d_n2] d_equal2 model_xnor
aequal3 [d_c3 d_n3] d_equal3 model_xnor
aequal4 [d_c4 d_n4] d_equal4 model_xnor
aat_n [d_equal0 d_equal1 d_equal2 d_equal3 d_equal4] d_at_n model_and

* gate: the first falling edge after inj_en rises, then every Nth, for one count edge
anot_first_clear [d_inj_en d_rstb] d_first_keep model_nand
ainject d_sel d_mux NULL d_reset d_inject NULL model_flop
afirst d_one d_inject NULL d_first_keep d_first d_not_first model_flop
* A loaded counter counts as the Nth edge, as selcnt's cleared counter decodes true, so a late
* ring's last count edge under force still raises gate.
awant [d_at_n d_not_first d_count_load] d_want model_or
aselect_next [d_want d_inj_en d_gate_b] d_select_next model_and
agate d_select_next d_count_clock NULL d_reset d_gate d_gate_b model_flop

* Early select as in selcnt: pre while injection is on sets sel and lifts resetb, so selb falls at
* once and a late ring's last high phase at the mux is cut short before the injected edge. A ring on
* time or early has sel set already. force's rise carries the counter's gates, so mux falls t_cut after
* ref_in, 1 ps later as the ring's own fall through the fb path is in the model.
.model model_force d_and(rise_delay={model_t_cut - model_t_pre_start - model_t_mux_fb - 3e-12} fall_delay=1e-12)
aforce [d_pre d_inj_en] d_force model_force

* Select latch as in selcnt: set from the count edge until fb rises at the would-be edge, and
* released by a high mux once set has fallen. A fast ring's would-be edge comes first, so sel
* falls model_t_release after the injected edge; a slow ring's comes after the injected edge and
* holds sel until then, so the mux switches between two high inputs and makes no runt.
.model model_selb d_nand(rise_delay={model_t_release} fall_delay=1e-12)
aset [d_gate d_count_clock] d_set model_and
asetb [d_set d_force] d_setb model_nor
areset_low [d_mux d_inj_off] d_reset_low model_or
aresetb [d_reset_low d_rstb ~d_force] d_resetb model_nand
asel [d_setb d_selb d_rstb] d_sel model_nand
aselb [d_resetb d_sel] d_selb model_selb

* gated PFD with a delayed reset, held in reset while cp_en is low
.model model_pfd_reset d_and(rise_delay={model_t_reset} fall_delay=1e-12)
afb_gated [d_fb d_gate] d_fb_gated model_and
aup d_one d_ref NULL d_pfd_reset d_up NULL model_flop
adn d_one d_fb_gated NULL d_pfd_reset d_dn NULL model_flop
aboth [d_up d_dn] d_both model_pfd_reset
acp_off d_cp_en d_cp_off model_inverter
apfd_reset [d_both d_cp_off] d_pfd_reset model_or

* arbiter: early when the gated fb edge leads ref by more than the offset
.model model_arbiter_data d_buffer(rise_delay={2e-12 + max(0, -(model_t_arbiter + offset))}
+ fall_delay={2e-12 + max(0, -(model_t_arbiter + offset))})
.model model_arbiter_clock d_buffer(rise_delay={2e-12 + max(0, model_t_arbiter + offset)}
+ fall_delay={2e-12 + max(0, model_t_arbiter + offset)})
aarbiter_data d_fb_gated d_arbiter_data model_arbiter_data
aarbiter_clock d_ref d_arbiter_clock model_arbiter_clock
aearly d_arbiter_data d_arbiter_clock NULL NULL d_early NULL model_flop

* prescaler by 8 on ring_n
aprescale0 d_one d_ring_n NULL d_reset d_p0 d_p0_b model_toggle
aprescale1 d_one d_p0_b NULL d_reset d_p1 d_p1_b model_toggle
aprescale2 d_one d_p1_b NULL d_reset d_p2 NULL model_toggle

* bridges out
adrive_out [d_p2 d_early d_clk_ref] [mon_clk early clk_ref] model_drive
.model model_level dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=2e-12 t_fall=2e-12)
alevel [d_up d_dn] [pump_up pump_dn] model_level

* bias: enabled by enb low; the pump's current settles with model_tau_bias and vpreset with
* model_tau_vpreset, each a unit lag here
Bbias_target bias_target vss V = 0.5 * (1 - tanh(20 * (v(enb) / {vdd} - 0.5)))
Rbias_settle bias_target bias_state {model_tau_bias / 1e-12}
Cbias_settle bias_state vss 1p
Rvpreset_settle bias_target vpreset_state {model_tau_vpreset / 1e-12}
Cvpreset_settle vpreset_state vss 1p

* pump, bleed DAC and preset into C_int
* bleed units on: source groups of 4, 4, 4, 2 and 1 (enables low), sink groups of 4, 4, 4, 2, 1 and 1
Btrim code vss V = 4 * (u({vdd/2} - v(src_a_n)) + u({vdd/2} - v(src_b_n)) + u({vdd/2} - v(src_c_n)))
+ + 2 * u({vdd/2} - v(src_1_n)) + u({vdd/2} - v(src_0_n))
+ - 4 * (u(v(snk_a) - {vdd/2}) + u(v(snk_b) - {vdd/2}) + u(v(snk_c) - {vdd/2}))
+ - 2 * u(v(snk_1) - {vdd/2}) - u(v(snk_0) - {vdd/2}) - u(v(snk_e) - {vdd/2})
* Each pump current fades out over 10 mV at its fitted compliance limit, so vctrl stops near a rail.
* pump scales the pump and the bleed together, as the bias current would.
Bpump vss vctrl I = {pump} * v(bias_state) * ({model_i_up} * v(pump_up) * 0.5 * (1 - tanh((v(vctrl) - {model_v_top}) / 0.01))
+ - {model_i_dn} * v(pump_dn) * 0.5 * (1 + tanh((v(vctrl) - {model_v_bottom}) / 0.01))
+ + {model_i_bleed_zero} + {model_i_bleed_source} * max(v(code), 0) + {model_i_bleed_sink} * min(v(code), 0))
Bpreset vss vctrl I = 0.5 * (1 + tanh(20 * (v(preset) / {vdd} - 0.5)))
+ * ({model_vpreset} * v(vpreset_state) - v(vctrl)) / {model_r_preset}
Cint vctrl vss {model_cint}
Rfloor vctrl vss 1e12
.ends mdll_model
