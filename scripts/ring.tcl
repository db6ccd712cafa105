# Free-running ring with its real loads, and the band search that the logic will make
# Needs sim.tcl sourced first.

namespace eval ring {
    variable trials 0
    variable cells {injmux dlstage capbank sq selcnt pfd outbuf presc}
}

proc ring::levels {prefix value count} {
    set lines {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend lines "v$prefix$bit $prefix$bit 0 [expr {($value >> $bit) & 1 ? {{vdd}} : 0}]"
    }
    return [join $lines \n]
}

# Deck of the ring at one band and a forced vctrl. It carries every block that loads the
# ring in the core: the mux, the squaring gates, the counter (injection off), the PFD
# (disabled), the output buffer and the prescaler. Reset holds the line differential for
# 100 ps. Four periods from the third rise are measured (7 periods fit in 3.4 ns down to 2.1 GHz).
proc ring::deck {band vctrl {n 16}} {
    variable cells
    set deck [list "* ring at band $band, vctrl $vctrl" [sim::header] [sim::cells $cells] [sim::parents dline]]
    lappend deck ".options method=trap rshunt=1e9" "vdd vdd 0 {vdd}"
    lappend deck [levels b $band 5] [levels n $n 5] "vref ref 0 0" "vrefb refb 0 {vdd}" "vlow low 0 0"
    lappend deck "vrst rstb 0 pwl(0 0 100p 0 120p {vdd})" "vforce vctrl 0 $vctrl"
    lappend deck "xmux vdd 0 fb_p fb_n ref refb sel selb mux_p mux_n injmux"
    lappend deck "xcnt vdd 0 fb_p mux_p low n0 n1 n2 n3 n4 rstb sel selb gate selcnt"
    lappend deck "xline vdd 0 mux_p mux_n ring_p ring_n vctrl b0 b1 b2 b3 b4 dline"
    lappend deck "xsq vdd 0 ring_p ring_n fb_p fb_n sq"
    lappend deck "xpfd vdd 0 ref fb_p gate low up upb dn dnb early pfd"
    lappend deck "xout vdd 0 ring_p clk_out outbuf" "cload clk_out 0 {20f*cpass}"
    lappend deck "xpre vdd 0 ring_n rstb mon_clk presc"
    foreach net {mon_clk early} {
        lappend deck "Nlp_$net l_$net $net vdd vdd pmos_rvt l=20n nfin=3" "Nln_$net l_$net $net 0 0 nmos_rvt l=20n nfin=3" \
            "cl_$net l_$net 0 {cwire*cpass}"
    }
    foreach net {mux_p mux_n ring_p ring_n fb_p fb_n sel selb gate up upb dn dnb} { lappend deck "cw_$net $net 0 {cwire*cpass}" }
    set half [expr {[sim::param vdd] / 2}]
    lappend deck ".control" "tran 2p 3.4n 0 2p" \
        "meas tran span trig v(ring_p) val=$half rise=3 targ v(ring_p) val=$half rise=7" [sim::end_marker] ".endc" ".end"
    return [join $deck \n]
}

# Frequency in Hz of the ring at one band and vctrl
proc ring::frequency {band vctrl {n 16}} {
    variable trials
    incr trials
    set log [sim::run ring$trials [deck $band $vctrl $n]]
    set span [sim::meas $log span]
    if {$span <= 0} { sim::fail "ring at band $band, vctrl $vctrl: no positive span" }
    return [expr {4.0 / $span}]
}

# The logic's binary search from the top bit, at vctrl held at vpreset. A bit is kept (a slower
# band) while the band still counts at least 4N + 1 in 32 reference cycles, that is while its
# frequency is at least (4N + 1) / 4N of the target. Returns the kept band and every band visited
# with its frequency, as {band {band frequency ...}}.
proc ring::search {n vpreset {fref 250e6}} {
    set threshold [expr {$n * $fref * (4.0 * $n + 1) / (4.0 * $n)}]
    set band 0
    set visited {}
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$band | (1 << $bit)}]
        set frequency [frequency $trial $vpreset $n]
        lappend visited $trial $frequency
        if {$frequency >= $threshold} { set band $trial }
    }
    if {![dict exists $visited $band]} { lappend visited $band [frequency $band $vpreset $n] }
    return [list $band $visited]
}
