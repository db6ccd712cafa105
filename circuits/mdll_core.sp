* gumleaf-mdll analog core: leaves connected, wire loads on the core's own nets
.subckt mdll_core vdd vss ref_in clk_out mon_clk clk_ref early vctrl
+ b0 b1 b2 b3 b4 n0 n1 n2 n3 n4
+ src_a_n src_b_n src_c_n src_1_n src_0_n snk_a snk_b snk_c snk_1 snk_0 snk_e
+ inj_en preset cp_en enb rstb

* reference and injection
xref vdd vss ref_in ref refb clk_ref iramp n0 n1 n4 pre refbuf
xmux vdd vss fb_p fb_n ref refb sel selb mux_p mux_n injmux
xcnt vdd vss fb_p mux_p inj_en n0 n1 n2 n3 n4 rstb sel selb gate pre selcnt

* delay line, closed through the squaring gates: fb_p is ring_p inverted
xline vdd vss mux_p mux_n ring_p ring_n vctrl b0 b1 b2 b3 b4 dline
xsq vdd vss ring_p ring_n fb_p fb_n sq

* phase loop
xpfd vdd vss ref fb_p gate cp_en up upb dn dnb early pfd
xcp vdd vss up upb dn dnb vctrl ibias src_a_n src_b_n src_c_n src_1_n src_0_n snk_a snk_b snk_c snk_1 snk_0 snk_e cp
xlf vdd vss vctrl vpreset preset presetb lf
xbias vdd vss enb preset clk_ref ibias vpreset presetb iramp bias

* outputs: ring_p carries the buffer, ring_n the prescaler, each beside its squaring gate
xout vdd vss ring_p clk_out outbuf
xpre vdd vss ring_n rstb mon_clk presc

* wire loads
cw_ref ref vss {cwire*cpass}
cw_refb refb vss {cwire*cpass}
cw_mux_p mux_p vss {cwire*cpass}
cw_mux_n mux_n vss {cwire*cpass}
cw_ring_p ring_p vss {cwire*cpass}
cw_ring_n ring_n vss {cwire*cpass}
cw_fb_p fb_p vss {cwire*cpass}
cw_fb_n fb_n vss {cwire*cpass}
cw_sel sel vss {cwire*cpass}
cw_selb selb vss {cwire*cpass}
cw_gate gate vss {cwire*cpass}
cw_up up vss {cwire*cpass}
cw_upb upb vss {cwire*cpass}
cw_dn dn vss {cwire*cpass}
cw_dnb dnb vss {cwire*cpass}
cw_ibias ibias vss {cwire*cpass}
cw_vpreset vpreset vss {cwire*cpass}
cw_presetb presetb vss {cwire*cpass}
cw_iramp iramp vss {cwire*cpass}
cw_pre pre vss {cwire*cpass}
.ends mdll_core
