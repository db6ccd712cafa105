# Injection into the ring: the core's ring with its mux, squaring gates and counter, with a 250 MHz reference
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval inject {}

# Ring frequency from the span of four periods
proc inject::frequency {span} {
    if {![string is double -strict $span] || !($span > 0 && $span < Inf)} {
        error "inject: the span of four ring periods reads \"$span\""
    }
    return [expr {4.0 / $span}]
}

# Slowest band still 1% fast at the fast end of vctrl, so the ring waits at the mux. MEASURE N BAND
# gives the ring frequency. Band 0 is never a trial, so it is measured when no bit is kept, and a
# ring too slow even there is an error rather than band 0.
proc inject::pick_band {measure n fref} {
    set target [expr {1.01 * $n * $fref}]
    set band 0
    for {set bit 4} {$bit >= 0} {incr bit -1} {
        set trial [expr {$band | (1 << $bit)}]
        if {[ring_rate $measure $n $trial] >= $target} { set band $trial }
    }
    if {$band == 0 && [ring_rate $measure $n 0] < $target} {
        error [format "inject: band 0 does not reach %.4f GHz at N = %d" [expr {$target * 1e-9}] $n]
    }
    return $band
}

proc inject::ring_rate {measure n band} {
    set frequency [{*}$measure $n $band]
    if {![string is double -strict $frequency] || !($frequency > 0 && $frequency < Inf)} {
        error "inject: band $band gave \"$frequency\", not a frequency"
    }
    return $frequency
}

proc inject::median {values} {
    if {[llength $values] == 0} { error "inject: median of an empty list" }
    measure::require_numbers median values $values
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

# Signed value of the largest magnitude, the first of equal ones
proc inject::worst {values} {
    if {[llength $values] == 0} { error "inject: worst of an empty list" }
    measure::require_numbers worst values $values
    set worst [lindex $values 0]
    foreach value $values {
        if {abs($value) > abs($worst)} { set worst $value }
    }
    return $worst
}

# One injection run from its table (time, v(ref), v(mux_p)): the injected edges, N ring cycles
# between them, the first high half-period after each injection against the median of the rest,
# and the narrowest pulse on mux_p from 200 ps after the release of reset. Returns a dictionary
# of free (the median), firsts, stretches (each first less free) and min_pulse, in seconds.
proc inject::measure {table vdd n enable release injections} {
    foreach name {time v(ref) v(mux_p)} {
        if {![dict exists $table $name]} { error "the table has no column $name" }
    }
    set time [dict get $table time]
    set half [expr {$vdd / 2}]
    set ref_rises [measure::crossings $time [dict get $table v(ref)] $half rise]
    set mux_rises [measure::crossings $time [dict get $table v(mux_p)] $half rise]
    set mux_falls [measure::crossings $time [dict get $table v(mux_p)] $half fall]

    # injected edges: the first mux_p rise after each reference edge once injection is on
    set injected {}
    foreach edge $ref_rises {
        if {$edge < $enable} continue
        set index [lsearch -bisect -real $mux_rises $edge]
        set rise [lindex $mux_rises [expr {$index + 1}]]
        if {$rise ne "" && $rise - $edge < 100e-12} { lappend injected $rise }
    }
    if {[llength $injected] < $injections} {
        error "only [llength $injected] injected edges, $injections wanted"
    }

    # high half-periods of mux_p; the first one after each injection against the rest
    set firsts {}
    set others {}
    set start [lindex $injected 0]
    foreach rise $mux_rises {
        if {$rise < $start} continue
        set index [lsearch -bisect -real $mux_falls $rise]
        set fall [lindex $mux_falls [expr {$index + 1}]]
        if {$fall eq ""} break
        if {$rise in $injected} { lappend firsts [expr {$fall - $rise}] } else { lappend others [expr {$fall - $rise}] }
    }
    if {[llength $firsts] == 0} { error "no whole high half-period after an injected edge" }
    if {[llength $others] < 2 * $n} { error "only [llength $others] free-running half-periods" }
    set free [median $others]

    # count of ring cycles per reference cycle
    foreach t0 [lrange $injected 0 end-1] t1 [lrange $injected 1 end] {
        set cycles 0
        foreach rise $mux_rises { if {$rise >= $t0 && $rise < $t1} { incr cycles } }
        if {$cycles != $n} { error "$cycles ring cycles between injections at [format %.1f [expr {$t0 * 1e12}]] ps" }
    }

    # narrowest pulse on mux_p from the release of reset on
    set edges [lsort -real [concat $mux_rises $mux_falls]]
    set edges [lmap edge $edges { if {$edge < $release + 200e-12} continue; set edge }]
    if {[llength $edges] < 2} { error "no whole pulse on mux_p after reset" }
    set min_pulse Inf
    foreach t0 [lrange $edges 0 end-1] t1 [lrange $edges 1 end] {
        set min_pulse [expr {min($min_pulse, $t1 - $t0)}]
    }
    set stretches [lmap first $firsts { expr {$first - $free} }]
    return [dict create free $free firsts $firsts stretches $stretches min_pulse $min_pulse]
}

# The bench runs only when this script is run, not when a test sources it
if {![info exists ::argv0] || [file normalize [info script]] ne [file normalize $::argv0]} return

set folder [sim::folder inject]
set vdd [sim::param vdd]
set counts {14 18}
set fref 250e6
set tref [expr {1.0 / $fref}]
set vfast [expr {0.65 * $vdd / 0.7}]

# Run length by count: reference cycles after the first injection
set injections 4

# Reference edges: rstb lets go at 1 ns, ref rises at 1.2 ns and every 4 ns after,
# inj_en rises in the low half before the second reference edge
set first_ref 1.2e-9
set release 1e-9
set enable [expr {$first_ref + 0.75 * $tref}]

proc ring_deck {title n band body controls} {
    global vdd vfast
    set lines [list "* $title" [sim::header] [sim::cells {injmux sq dlstage capbank selcnt pfd outbuf presc}] [sim::parents dline]]
    # rshunt: the counter's dynamic nodes float at DC, and at ff -40 C the operating point fails without it
    lappend lines ".options method=trap rshunt=1e9" "vdd vdd 0 {vdd}" "vhi hi 0 {vdd}" "vlo lo 0 0" "vctrl vctrl 0 $vfast"
    set bits [lmap bit {0 1 2 3 4} { expr {($n >> $bit) & 1 ? "hi" : "lo"} }]
    set band_bits [lmap bit {0 1 2 3 4} { expr {($band >> $bit) & 1 ? "hi" : "lo"} }]
    lappend lines $controls

    # reference drivers: matched inverter pairs from complementary sources
    foreach side {p n} net {ref refb} {
        lappend lines "rsrc_$side src_$side in_$side {200*rpass}"
        lappend lines "Nref1_${side}_up mid_$side in_$side vdd vdd pmos_lvt l=20n nfin=2"
        lappend lines "Nref1_${side}_dn mid_$side in_$side 0 0 nmos_lvt l=20n nfin=2"
        lappend lines "Nref2_${side}_up $net mid_$side vdd vdd pmos_lvt l=20n nfin=6"
        lappend lines "Nref2_${side}_dn $net mid_$side 0 0 nmos_lvt l=20n nfin=6"
        lappend lines "cw_in_$side in_$side 0 {cwire*cpass}" "cw_mid_$side mid_$side 0 {cwire*cpass}" "cw_$net $net 0 {cwire*cpass}"
    }

    # the core's ring: line, squaring gates, mux, counter on fb_p, the PFD (disabled) on fb_p and gate,
    # the output buffer on ring_p and the prescaler on ring_n
    lappend lines "xmux vdd 0 fb_p fb_n ref refb sel selb mux_p mux_n injmux"
    lappend lines "xline vdd 0 mux_p mux_n ring_p ring_n vctrl $band_bits dline"
    lappend lines "xsq vdd 0 ring_p ring_n fb_p fb_n sq"
    lappend lines "xcnt vdd 0 fb_p mux_p inj_en $bits rstb sel selb gate lo selcnt"
    lappend lines "xpfd vdd 0 ref fb_p gate lo up upb dn dnb early pfd"
    lappend lines "xout vdd 0 ring_p clk_out outbuf" "cload clk_out 0 {20f*cpass}"
    lappend lines "xpre vdd 0 ring_n rstb mon_clk presc"
    foreach net {mux_p mux_n ring_p ring_n fb_p fb_n sel selb gate up upb dn dnb early mon_clk} {
        lappend lines "cw_$net $net 0 {cwire*cpass}"
    }
    lappend lines $body ".end"
    return [join $lines \n]
}

# Free-running ring: reset holds the sides apart for 100 ps, then injection is off
set trials 0
proc ring_frequency {n band} {
    global vdd trials
    incr trials
    set controls [join [list "vsrc_p src_p 0 0" "vsrc_n src_n 0 {vdd}" "vinj inj_en 0 0" \
        "vrst rstb 0 pwl(0 0 100p 0 120p {vdd})"] \n]
    set half [expr {$vdd / 2}]
    set body [join [list ".control" "tran 1p 3.5n 0 1p" \
        "meas tran span trig v(ring_p) val=$half rise=3 targ v(ring_p) val=$half rise=7" \
        [sim::end_marker] ".endc"] \n]
    set log [sim::run ring$trials [ring_deck "free ring, band $band" $n $band $body $controls]]
    return [inject::frequency [sim::meas $log span]]
}

set stretches {}
set min_pulse Inf
foreach n $counts {
    if {[catch {inject::pick_band ::ring_frequency $n $fref} band]} { sim::fail $band }
    set stop [expr {$first_ref + ($injections + 1.3) * $tref}]
    set high [expr {$tref / 2 - 18e-12}]
    set controls [join [list \
        "vsrc_p src_p 0 pulse(0 {vdd} $first_ref 18p 18p $high $tref)" \
        "vsrc_n src_n 0 pulse({vdd} 0 $first_ref 18p 18p $high $tref)" \
        "vinj inj_en 0 pwl(0 0 $enable 0 [expr {$enable + 20e-12}] {vdd})" \
        "vrst rstb 0 pwl(0 0 $release 0 [expr {$release + 20e-12}] {vdd})"] \n]
    set body [join [list ".save v(ref) v(mux_p) v(sel) v(selb)" ".control" "set wr_singlescale" "set wr_vecnames" \
        "tran 1p $stop 0 1p" "wrdata inject$n.txt v(ref) v(mux_p) v(sel) v(selb)" [sim::end_marker] ".endc"] \n]
    sim::run inject$n [ring_deck "injection, N $n, band $band" $n $band $body $controls]

    set table [measure::read_table [file join $folder inject$n.txt]]
    if {[catch {inject::measure $table $vdd $n $enable $release $injections} found]} { sim::fail "N $n: $found" }
    set free [dict get $found free]
    set firsts [dict get $found firsts]
    lappend stretches {*}[dict get $found stretches]
    set min_pulse [expr {min($min_pulse, [dict get $found min_pulse])}]
    puts stderr "inject N $n: band $band, free half-period [format %.2f [expr {$free * 1e12}]] ps,\
        first half-periods [lmap value $firsts {format %.2f [expr {$value * 1e12}]}] ps"
}

set worst_stretch [inject::worst $stretches]
sim::figure first_half_error_ps [format %.3f [expr {abs($worst_stretch) * 1e12}]]
sim::figure first_half_stretch_ps [format %.3f [expr {$worst_stretch * 1e12}]]
sim::figure min_pulse_ps [format %.2f [expr {$min_pulse * 1e12}]]
sim::figure cpu_s [sim::cpu_s]
