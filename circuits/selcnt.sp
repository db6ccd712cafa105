* Select counter: TSPC ripple counter, retiming flop and select latch
.subckt selcnt vdd vss clk mux inj_en n0 n1 n2 n3 n4 rstb sel selb gate pre

* Clock on ring_n (fb_p), so the local clock rises on the ring's falling edge.
* n3 and n2 are implied by n4 for N = 14 to 18 and are not used.

* clock input
* 2 fins up: the rising clock is the count edge. 1 fin down keeps clk at
* four fins of gate with the inj_en latch.
Nclock_up clock clk vdd vdd pmos_lvt l=20n nfin=2
Nclock_dn clock clk vss vss nmos_lvt l=20n nfin=1

* inj_en latch, open while clock is high. enable can only change in the high
* phase, so the counter and the retiming flop both see it settle for the whole
* low phase and start on the same edge.
Nlat_p1 lat_a inj_en vdd vdd pmos_lvt l=20n nfin=1
Nlat_p2 enable_b clk lat_a vdd pmos_lvt l=20n nfin=1
Nlat_n1 enable_b clock lat_b vss nmos_lvt l=20n nfin=1
Nlat_n2 lat_b inj_en vss vss nmos_lvt l=20n nfin=1
* Reset also writes injection off, because the latch node is dynamic and a
* ring held still in reset would never open the latch to clear it.
Nlat_rst enable_b rstb vdd vdd pmos_lvt l=20n nfin=1
Nenable_up enable enable_b vdd vdd pmos_lvt l=20n nfin=1
Nenable_dn enable enable_b vss vss nmos_lvt l=20n nfin=1

* The counter is forced to all outputs low (count 31 as complements) by clear.
* Bit 0 sees the running clock, so clear also pulls its first-stage node low.
* Otherwise a toggle would be pending and would come out late when clear lets
* go while clock is high. The higher bits clear in turn as their clocks fall.

* bit 0
Nbit0_p0 bit0_b clear vdd vdd pmos_lvt l=20n nfin=1
Nbit0_p1 bit0_a count0 bit0_b vdd pmos_lvt l=20n nfin=1
Nbit0_p2 bit0_x clock bit0_a vdd pmos_lvt l=20n nfin=1
Nbit0_n1 bit0_x count0 vss vss nmos_lvt l=20n nfin=1
Nbit0_n0 bit0_x clear vss vss nmos_lvt l=20n nfin=1
Nbit0_p3 bit0_y clock vdd vdd pmos_lvt l=20n nfin=1
* 2 fins on the count-up path of bits 0 and 1: with 1 fin the count broke at
* 6 GHz at ss
Nbit0_n2 bit0_y bit0_x bit0_m vss nmos_lvt l=20n nfin=2
Nbit0_n3 bit0_m clock vss vss nmos_lvt l=20n nfin=2
Nbit0_p4 count0 bit0_y vdd vdd pmos_lvt l=20n nfin=2
Nbit0_n4 count0 clock bit0_h vss nmos_lvt l=20n nfin=1
Nbit0_n5 bit0_h bit0_y vss vss nmos_lvt l=20n nfin=1
* The set also pulls bit0_y high, so that count0 is cleared while clock is
* still high. Cleared at its output alone, count0 fell only at the would-be
* edge, and the higher bits had no time to follow before clear let go.
Nbit0_py bit0_y setb vdd vdd pmos_lvt l=20n nfin=1

* bit 1
Nbit1_p1 bit1_a count1 vdd vdd pmos_lvt l=20n nfin=1
Nbit1_p2 bit1_x count0 bit1_a vdd pmos_lvt l=20n nfin=1
Nbit1_n1 bit1_x count1 vss vss nmos_lvt l=20n nfin=1
Nbit1_p3 bit1_y count0 vdd vdd pmos_lvt l=20n nfin=1
Nbit1_n2 bit1_y bit1_x bit1_m vss nmos_lvt l=20n nfin=2
Nbit1_n3 bit1_m count0 vss vss nmos_lvt l=20n nfin=2
Nbit1_p4 count1 bit1_y vdd vdd pmos_lvt l=20n nfin=2
Nbit1_n4 count1 count0 bit1_h vss nmos_lvt l=20n nfin=1
Nbit1_n5 bit1_h bit1_y vss vss nmos_lvt l=20n nfin=1
Nbit1_clr count1 clear vss vss nmos_lvt l=20n nfin=1

* bit 2
Nbit2_p1 bit2_a count2 vdd vdd pmos_lvt l=20n nfin=1
Nbit2_p2 bit2_x count1 bit2_a vdd pmos_lvt l=20n nfin=1
Nbit2_n1 bit2_x count2 vss vss nmos_lvt l=20n nfin=1
Nbit2_p3 bit2_y count1 vdd vdd pmos_lvt l=20n nfin=1
Nbit2_n2 bit2_y bit2_x bit2_m vss nmos_lvt l=20n nfin=1
Nbit2_n3 bit2_m count1 vss vss nmos_lvt l=20n nfin=1
Nbit2_p4 count2 bit2_y vdd vdd pmos_lvt l=20n nfin=1
Nbit2_n4 count2 count1 bit2_h vss nmos_lvt l=20n nfin=1
Nbit2_n5 bit2_h bit2_y vss vss nmos_lvt l=20n nfin=1
Nbit2_clr count2 clear vss vss nmos_lvt l=20n nfin=1

* bit 3
Nbit3_p1 bit3_a count3 vdd vdd pmos_lvt l=20n nfin=1
Nbit3_p2 bit3_x count2 bit3_a vdd pmos_lvt l=20n nfin=1
Nbit3_n1 bit3_x count3 vss vss nmos_lvt l=20n nfin=1
Nbit3_p3 bit3_y count2 vdd vdd pmos_lvt l=20n nfin=1
Nbit3_n2 bit3_y bit3_x bit3_m vss nmos_lvt l=20n nfin=1
Nbit3_n3 bit3_m count2 vss vss nmos_lvt l=20n nfin=1
Nbit3_p4 count3 bit3_y vdd vdd pmos_lvt l=20n nfin=1
Nbit3_n4 count3 count2 bit3_h vss nmos_lvt l=20n nfin=1
Nbit3_n5 bit3_h bit3_y vss vss nmos_lvt l=20n nfin=1
Nbit3_clr count3 clear vss vss nmos_lvt l=20n nfin=1

* bit 4
Nbit4_p1 bit4_a count4 vdd vdd pmos_lvt l=20n nfin=1
Nbit4_p2 bit4_x count3 bit4_a vdd pmos_lvt l=20n nfin=1
Nbit4_n1 bit4_x count4 vss vss nmos_lvt l=20n nfin=1
Nbit4_p3 bit4_y count3 vdd vdd pmos_lvt l=20n nfin=1
Nbit4_n2 bit4_y bit4_x bit4_m vss nmos_lvt l=20n nfin=1
Nbit4_n3 bit4_m count3 vss vss nmos_lvt l=20n nfin=1
Nbit4_p4 count4 bit4_y vdd vdd pmos_lvt l=20n nfin=1
Nbit4_n4 count4 count3 bit4_h vss nmos_lvt l=20n nfin=1
Nbit4_n5 bit4_h bit4_y vss vss nmos_lvt l=20n nfin=1
Nbit4_clr count4 clear vss vss nmos_lvt l=20n nfin=1

* Terminal decode. The count (complement of the outputs) starts at 0 on the
* first edge after injection, and decode rises the first time it reaches N-2:
* bits 3 and 2 (N = 14 to 17), plus bit 1 when n4 and bit 0 when n0, or bit 4
* alone for N = 18. decode = not(count4 and (n4 and (n1 or count1) or count3
* or count2 or count0 and n0)).
Ndec_n1 decode count4 dec_k vss nmos_lvt l=20n nfin=1
Ndec_n2 dec_k n4 dec_j vss nmos_lvt l=20n nfin=1
Ndec_n3 dec_j n1 vss vss nmos_lvt l=20n nfin=1
Ndec_n4 dec_j count1 vss vss nmos_lvt l=20n nfin=1
Ndec_n5 dec_k count3 vss vss nmos_lvt l=20n nfin=1
Ndec_n6 dec_k count2 vss vss nmos_lvt l=20n nfin=1
Ndec_n7 dec_k count0 dec_i vss nmos_lvt l=20n nfin=1
Ndec_n8 dec_i n0 vss vss nmos_lvt l=20n nfin=1
Ndec_p1 decode count4 vdd vdd pmos_lvt l=20n nfin=1
* 2 fins: the pull-up chain is five high
Ndec_p2 dec_p1 n4 vdd vdd pmos_lvt l=20n nfin=2
Ndec_p3 dec_p0 n1 vdd vdd pmos_lvt l=20n nfin=2
Ndec_p4 dec_p1 count1 dec_p0 vdd pmos_lvt l=20n nfin=2
Ndec_p5 dec_p2 count3 dec_p1 vdd pmos_lvt l=20n nfin=2
Ndec_p6 dec_p3 count2 dec_p2 vdd pmos_lvt l=20n nfin=2
Ndec_p7 decode count0 dec_p3 vdd pmos_lvt l=20n nfin=2
Ndec_p8 decode n0 dec_p3 vdd pmos_lvt l=20n nfin=2

* Retiming flop on the falling edge of fb_p, D = enable and decode and not gate.
* The not-gate term keeps the forced count (which decodes true) from setting
* sel again on the first edge after injection.
Nret_p1 ret_a enable vdd vdd pmos_lvt l=20n nfin=1
Nret_p2 ret_a held vdd vdd pmos_lvt l=20n nfin=1
Nret_p3 ret_a decode vdd vdd pmos_lvt l=20n nfin=1
Nret_p4 ret_x clock ret_a vdd pmos_lvt l=20n nfin=1
Nret_n1 ret_x enable ret_s1 vss nmos_lvt l=20n nfin=1
Nret_n2 ret_s1 held ret_s2 vss nmos_lvt l=20n nfin=1
Nret_n3 ret_s2 decode vss vss nmos_lvt l=20n nfin=1
Nret_p5 ret_y clock vdd vdd pmos_lvt l=20n nfin=1
Nret_n4 ret_y ret_x ret_m vss nmos_lvt l=20n nfin=1
Nret_n5 ret_m clock vss vss nmos_lvt l=20n nfin=1
Nret_p6 held ret_y vdd vdd pmos_lvt l=20n nfin=1
Nret_n6 held clock ret_h vss nmos_lvt l=20n nfin=1
Nret_n7 ret_h ret_y vss vss nmos_lvt l=20n nfin=1
* 2 fins: gate drives four fins of the PFD's gating pair
Ngate_up gate held vdd vdd pmos_lvt l=20n nfin=2
Ngate_dn gate held vss vss nmos_lvt l=20n nfin=2

* Early select. pre (from refbuf) is high over the last half output period before the reference
* edge. A ring on time or early has already fallen at the mux by then and sel is set, so force
* changes nothing. A late ring is still in its last high phase: force sets sel, lifts resetb so that
* selb falls at once, and the mux takes ref's low level. The ring's last high phase is cut short
* and the injected edge finds a whole low phase before it. Without this, a ring more than about a
* fifth of a period late put its falling edge too close to ref's rising one, the line swallowed the
* pulse and the clock stalled for a reference cycle. force also holds the counter cleared, so the
* late ring's last count edge cannot race the clear.
Nforce_p1 forceb pre vdd vdd pmos_lvt l=20n nfin=1 $ NAND of pre and enable
Nforce_p2 forceb enable vdd vdd pmos_lvt l=20n nfin=1
Nforce_n1 forceb pre force_s vss nmos_lvt l=20n nfin=2
Nforce_n2 force_s enable vss vss nmos_lvt l=20n nfin=2
Nforce_up force forceb vdd vdd pmos_lvt l=20n nfin=2
Nforce_dn force forceb vss vss nmos_lvt l=20n nfin=2

* Release: resetb falls one gate after mux rises, then selb rises (about
* 20 ps at tt) and sel falls (about 40 ps at tt, 55 ps at ss). The loop starts
* with the ring fast, so the would-be edge is early and is blocked by sel. A
* ring up to about 30 ps slow still puts its edge through before sel falls,
* so mux_p gets no runt. The delay is kept short because sel must be gone
* before fb_p falls again, which comes about 75 ps after mux rises at ss with
* a ring 8% fast at the top of the range.
* 2 fins: resetb drives the selb gate pair
Nrst_n1 rst_f rstb rst_s vss nmos_lvt l=20n nfin=2
Nrst_n0 resetb forceb rst_f vss nmos_lvt l=20n nfin=2
Nrst_force resetb forceb vdd vdd pmos_lvt l=20n nfin=2 $ 2 fins: lifts resetb against a high mux
Nrst_n2 rst_s mux vss vss nmos_lvt l=20n nfin=2
Nrst_n3 rst_s enable_b vss vss nmos_lvt l=20n nfin=1
Nrst_p1 resetb rstb vdd vdd pmos_lvt l=20n nfin=1
Nrst_p2 rst_t mux vdd vdd pmos_lvt l=20n nfin=2
Nrst_p3 resetb enable_b rst_t vdd pmos_lvt l=20n nfin=2

* Select latch. It is set while gate is high and ret_x is still low, which
* lasts from the count edge until the clock falls at the would-be edge. The
* set is then over before the injected edge releases sel, so the bits that
* rise on the next count edge, before gate falls, cannot set it again. A
* would-be edge later than the injected edge holds the set, and sel falls
* after it. The NAND pair makes sel and selb overlap high at both transitions.
Nset_p1 set_t held vdd vdd pmos_lvt l=20n nfin=1
Nset_p2 set ret_x set_t vdd pmos_lvt l=20n nfin=1
Nset_n1 set held vss vss nmos_lvt l=20n nfin=1
Nset_n2 set ret_x vss vss nmos_lvt l=20n nfin=1
Nsetb_up setb set setb_t vdd pmos_lvt l=20n nfin=2 $ NOR of set and force
Nsetb_up2 setb_t force vdd vdd pmos_lvt l=20n nfin=2
Nsetb_force setb force vss vss nmos_lvt l=20n nfin=2
* 2 fins: setb falling starts sel, which must beat the would-be edge
Nsetb_dn setb set vss vss nmos_lvt l=20n nfin=2
* 3 fins: sel drives 16 fins of mux gates at l=40n, and its fall through the
* three-high stack ends the release
Nsel_p1 sel setb vdd vdd pmos_lvt l=20n nfin=3
Nsel_p2 sel selb vdd vdd pmos_lvt l=20n nfin=3
Nsel_p3 sel rstb vdd vdd pmos_lvt l=20n nfin=3
Nsel_n1 sel setb sel_s1 vss nmos_lvt l=20n nfin=3
Nsel_n2 sel_s1 selb sel_s2 vss nmos_lvt l=20n nfin=3
Nsel_n3 sel_s2 rstb vss vss nmos_lvt l=20n nfin=3
* 3 fins: same load on selb
Nselb_p1 selb resetb vdd vdd pmos_lvt l=20n nfin=3
Nselb_p2 selb sel vdd vdd pmos_lvt l=20n nfin=3
Nselb_n1 selb sel selb_s vss nmos_lvt l=20n nfin=3
Nselb_n2 selb_s resetb vss vss nmos_lvt l=20n nfin=3

* Counter clear: sel high and mux low, force, or injection off. It lets go on
* the injected mux edge itself, long before the first count edge.
Nclr_n1 clear selb clr_s vss nmos_lvt l=20n nfin=1
Nclr_n2 clear mux clr_s vss nmos_lvt l=20n nfin=1
Nclr_n3 clr_s forceb clr_v vss nmos_lvt l=20n nfin=2
Nclr_n4 clr_v enable vss vss nmos_lvt l=20n nfin=2
Nclr_force clear forceb vdd vdd pmos_lvt l=20n nfin=1
Nclr_p1 clr_t selb vdd vdd pmos_lvt l=20n nfin=2
Nclr_p2 clear mux clr_t vdd pmos_lvt l=20n nfin=2
Nclr_p3 clear enable vdd vdd pmos_lvt l=20n nfin=1

* While clear is high, bits 1 to 4 hold their second stage high, so no output
* drives itself up against its clear device. A late ring's last high phase
* cut by force leaves the clock low and count0 high, and then count1 (2 fins
* up against 1 fin of clear) sat at 0.41 V at ss with vdd 25 mV low, and the
* next cycle selected six periods early.
Nclrb_up clearb clear vdd vdd pmos_lvt l=20n nfin=1
Nclrb_dn clearb clear vss vss nmos_lvt l=20n nfin=1
Nbit1_py bit1_y clearb vdd vdd pmos_lvt l=20n nfin=1
Nbit2_py bit2_y clearb vdd vdd pmos_lvt l=20n nfin=1
Nbit3_py bit3_y clearb vdd vdd pmos_lvt l=20n nfin=1
Nbit4_py bit4_y clearb vdd vdd pmos_lvt l=20n nfin=1

* wire loads
Cw_clock clock vss {cwire*cpass}
Cw_clear clear vss {cwire*cpass}
Cw_clearb clearb vss {cwire*cpass}
Cw_count0 count0 vss {cwire*cpass}
Cw_count1 count1 vss {cwire*cpass}
Cw_count2 count2 vss {cwire*cpass}
Cw_count3 count3 vss {cwire*cpass}
Cw_count4 count4 vss {cwire*cpass}
Cw_bit0_a bit0_a vss {cwire*cpass}
Cw_bit0_x bit0_x vss {cwire*cpass}
Cw_bit0_y bit0_y vss {cwire*cpass}
Cw_bit0_m bit0_m vss {cwire*cpass}
Cw_bit0_b bit0_b vss {cwire*cpass}
Cw_bit0_h bit0_h vss {cwire*cpass}
Cw_bit1_a bit1_a vss {cwire*cpass}
Cw_bit1_x bit1_x vss {cwire*cpass}
Cw_bit1_y bit1_y vss {cwire*cpass}
Cw_bit1_m bit1_m vss {cwire*cpass}
Cw_bit1_h bit1_h vss {cwire*cpass}
Cw_bit2_a bit2_a vss {cwire*cpass}
Cw_bit2_x bit2_x vss {cwire*cpass}
Cw_bit2_y bit2_y vss {cwire*cpass}
Cw_bit2_m bit2_m vss {cwire*cpass}
Cw_bit2_h bit2_h vss {cwire*cpass}
Cw_bit3_a bit3_a vss {cwire*cpass}
Cw_bit3_x bit3_x vss {cwire*cpass}
Cw_bit3_y bit3_y vss {cwire*cpass}
Cw_bit3_m bit3_m vss {cwire*cpass}
Cw_bit3_h bit3_h vss {cwire*cpass}
Cw_bit4_a bit4_a vss {cwire*cpass}
Cw_bit4_x bit4_x vss {cwire*cpass}
Cw_bit4_y bit4_y vss {cwire*cpass}
Cw_bit4_m bit4_m vss {cwire*cpass}
Cw_bit4_h bit4_h vss {cwire*cpass}
Cw_decode decode vss {cwire*cpass}
Cw_dec_i dec_i vss {cwire*cpass}
Cw_dec_j dec_j vss {cwire*cpass}
Cw_dec_k dec_k vss {cwire*cpass}
Cw_dec_p0 dec_p0 vss {cwire*cpass}
Cw_dec_p1 dec_p1 vss {cwire*cpass}
Cw_dec_p2 dec_p2 vss {cwire*cpass}
Cw_dec_p3 dec_p3 vss {cwire*cpass}
Cw_ret_a ret_a vss {cwire*cpass}
Cw_ret_x ret_x vss {cwire*cpass}
Cw_ret_s1 ret_s1 vss {cwire*cpass}
Cw_ret_s2 ret_s2 vss {cwire*cpass}
Cw_ret_y ret_y vss {cwire*cpass}
Cw_ret_m ret_m vss {cwire*cpass}
Cw_ret_h ret_h vss {cwire*cpass}
Cw_held held vss {cwire*cpass}
Cw_resetb resetb vss {cwire*cpass}
Cw_rst_s rst_s vss {cwire*cpass}
Cw_rst_t rst_t vss {cwire*cpass}
Cw_lat_a lat_a vss {cwire*cpass}
Cw_lat_b lat_b vss {cwire*cpass}
Cw_enable enable vss {cwire*cpass}
Cw_enable_b enable_b vss {cwire*cpass}
Cw_setb setb vss {cwire*cpass}
Cw_set set vss {cwire*cpass}
Cw_set_t set_t vss {cwire*cpass}
Cw_sel_s1 sel_s1 vss {cwire*cpass}
Cw_sel_s2 sel_s2 vss {cwire*cpass}
Cw_selb_s selb_s vss {cwire*cpass}
Cw_clr_s clr_s vss {cwire*cpass}
Cw_clr_t clr_t vss {cwire*cpass}
Cw_clr_v clr_v vss {cwire*cpass}
Cw_force force vss {cwire*cpass}
Cw_forceb forceb vss {cwire*cpass}
Cw_force_s force_s vss {cwire*cpass}
Cw_rst_f rst_f vss {cwire*cpass}
Cw_setb_t setb_t vss {cwire*cpass}
.ends selcnt
