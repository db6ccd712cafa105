# Closed-loop bench: the whole transistor core locking from a preset band and a quarter-period error
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]

set leaves {refbuf injmux sq dlstage capbank selcnt pfd cp lf bias outbuf presc}

# Behavioural stand-ins, only for closing the loop block by block outside sign-off
set standins {}
if {[info exists env(STANDINS)]} { set standins $env(STANDINS) }
if {[llength $standins] && [info exists env(SIGNOFF_NETLIST)]} { sim::fail "stand-ins are never used under sign-off" }
set folder [sim::folder loop]
set vdd [sim::param vdd]
set n 16
foreach name {SIGNOFF_N N} {
    if {[info exists env($name)] && $env($name) ne ""} { set n $env($name); break }
}
set fref 250e6
set tref [expr {1.0 / $fref}]
set tout [expr {$tref / $n}]
set target [expr {$n * $fref}]

# Trim code preset for the lock run. The trim search belongs to the logic; at tt the loop with trim 0
# settled with the ring 9.1 ps early, and the most negative code (bleed sinks, about 0.53 ps a code at tt)
# takes out all but about 1 ps of it.
set trim -16
if {[info exists env(LOOP_TRIM)]} { set trim $env(LOOP_TRIM) }

# Run length by count: reference cycles after the first injection
set cycles 26
if {[info exists env(LOOP_CYCLES)]} { set cycles $env(LOOP_CYCLES) }
set window 16

# Fine range of the delay line's vctrl, slow end to fast end
set vslow 0.25
set vfast 0.45
if {[info exists env(LOOP_VCTRL)]} { lassign $env(LOOP_VCTRL) vslow vfast }

# Static register levels
proc levels {prefix value count} {
    global vdd
    set lines {}
    for {set bit 0} {$bit < $count} {incr bit} {
        lappend lines "v$prefix$bit $prefix$bit 0 [expr {($value >> $bit) & 1 ? $vdd : 0}]"
    }
    return [join $lines \n]
}

# Logic inputs on clk_ref, mon_clk and early: an INVx1-sized gate each
proc logic_load {net} {
    return "Nlp_$net l_$net $net vdd vdd pmos_rvt l=20n nfin=3\nNln_$net l_$net $net 0 0 nmos_rvt l=20n nfin=3\ncl_$net l_$net 0 {cwire*cpass}"
}

proc core_deck {title band trim controls body} {
    global leaves n standins
    set cells [sim::cells [lmap leaf $leaves { if {$leaf in $standins} continue; set leaf }]]
    foreach name $standins { append cells "\n.include \"[file join $sim::root benches standins $name.sp]\"" }
    set deck [list "* $title" [sim::header] $cells [sim::parents {dline mdll_core}]]
    # rshunt gives the TSPC nodes a DC path; 1 Gohm moves vctrl by well under 1 nA
    lappend deck ".options method=trap rshunt=1e9" "vdd vdd 0 {vdd}"
    lappend deck [levels b $band 5] [levels n $n 5] [levels t [expr {$trim & 31}] 5]
    lappend deck $controls
    lappend deck "xcore vdd 0 ref_in clk_out mon_clk clk_ref early vctrl b0 b1 b2 b3 b4 n0 n1 n2 n3 n4 t0 t1 t2 t3 t4 inj_en preset presetb cp_en enb rstb mdll_core"
    lappend deck "cload clk_out 0 {20f*cpass}" [logic_load clk_ref] [logic_load mon_clk] [logic_load early]
    lappend deck $body ".end"
    return [join $deck \n]
}

# Free-running ring at a forced vctrl, with the blocks that load it: the mux, the counter (injection
# off), the PFD (disabled), the output buffer and the prescaler. Reset holds the line differential for
# 100 ps. The pump, filter, bias and reference buffer do not load the ring and are left out to save time.
set trials 0
proc ring_frequency {band vctrl} {
    global vdd trials n
    incr trials
    set deck [list "* ring at band $band, vctrl $vctrl" [sim::header] [sim::cells {injmux dlstage capbank selcnt pfd outbuf presc}]]
    lappend deck [sim::parents dline] ".options method=trap rshunt=1e9" "vdd vdd 0 {vdd}"
    lappend deck [levels b $band 5] [levels n $n 5] "vref ref 0 0" "vrefb refb 0 {vdd}" "vlow low 0 0"
    lappend deck "vrst rstb 0 pwl(0 0 100p 0 120p {vdd})" "vforce vctrl 0 $vctrl"
    lappend deck "xmux vdd 0 ring_n ring_p ref refb sel selb mux_p mux_n injmux"
    lappend deck "xcnt vdd 0 ring_n mux_p low n0 n1 n2 n3 n4 rstb sel selb gate selcnt"
    lappend deck "xline vdd 0 mux_p mux_n ring_p ring_n vctrl b0 b1 b2 b3 b4 dline"
    lappend deck "xpfd vdd 0 ref ring_n gate low up upb dn dnb early pfd"
    lappend deck "xout vdd 0 ring_p clk_out outbuf" "cload clk_out 0 {20f*cpass}"
    lappend deck "xpre vdd 0 ring_p rstb mon_clk presc" [logic_load mon_clk] [logic_load early]
    foreach net {mux_p mux_n ring_p ring_n sel selb gate up upb dn dnb} { lappend deck "cw_$net $net 0 {cwire*cpass}" }
    # Four periods from the third rise: 7 periods fit in 3.4 ns down to 2.1 GHz
    set half [expr {$vdd / 2}]
    lappend deck ".control" "tran 2p 3.4n 0 2p" \
        "meas tran span trig v(ring_p) val=$half rise=3 targ v(ring_p) val=$half rise=7" [sim::end_marker] ".endc" ".end"
    set log [sim::run ring$trials [join $deck \n]]
    return [expr {4.0 / [sim::meas $log span]}]
}

# Band pick: the slowest band whose fast end still reaches the start frequency with 1% to spare
set fstart [expr {$target * 4.0 * $n / (4.0 * $n - 1)}]
set band 0
set fast_end ""
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set trial [expr {$band | (1 << $bit)}]
    set frequency [ring_frequency $trial $vfast]
    if {$frequency >= 1.01 * $fstart} {
        set band $trial
        set fast_end $frequency
    }
}
if {$fast_end eq ""} { set fast_end [ring_frequency 0 $vfast] }

# Tuning curve of the chosen band, and the vctrl that starts the ring a quarter period fast
set points {}
foreach fraction {0.0 0.5} {
    set v [expr {$vslow + $fraction * ($vfast - $vslow)}]
    lappend points $v [ring_frequency $band $v]
}
lappend points $vfast $fast_end
set vstart ""
foreach {v0 f0} [lrange $points 0 end-2] {v1 f1} [lrange $points 2 end] {
    if {$v1 eq ""} break
    if {($fstart - $f0) * ($fstart - $f1) <= 0 && $f1 != $f0} {
        set vstart [expr {$v0 + ($fstart - $f0) * ($v1 - $v0) / ($f1 - $f0)}]
        break
    }
}
if {$vstart eq ""} {
    sim::fail "band $band does not reach [format %.3f [expr {$fstart / 1e9}]] GHz inside vctrl $vslow to $vfast: $points"
}
set flow [lindex $points 1]
set fhigh [lindex $points end]
if {$target < $flow} { sim::fail "band $band cannot slow down to the target: $points" }

# Lock run at a 2 ps step, which halves its CPU time; against a 1 ps step it moved the second compare by
# 1.4 ps at tt. Reset until 1 ns, first injection at 2 ns, pump enabled at 3 ns, first compare at 6 ns
set first 2e-9
set tstop [expr {$first + $cycles * $tref + 0.5e-9}]
set controls [join [list \
    "vsrc src 0 pulse(0 {vdd} [expr {$first - 10e-12}] 20p 20p [expr {$tref / 2 - 20e-12}] $tref)" \
    "rsrc src ref_in {200*rpass}" \
    "vinj inj_en 0 {vdd}" "vpre preset 0 0" "vpreb presetb 0 {vdd}" \
    "vcpen cp_en 0 pwl(0 0 3n 0 3.02n {vdd})" "venb enb 0 0" "vrst rstb 0 pwl(0 0 1n 0 1.02n {vdd})" \
    ".ic v(vctrl)=$vstart"] \n]
set body [join [list ".control" "set wr_singlescale" "set wr_vecnames" "tran 2p $tstop 0 2p" \
    "wrdata lock.txt v(xcore.ref) v(xcore.ring_n) v(xcore.mux_p) v(clk_out) i(vdd) v(vctrl)" \
    [sim::end_marker] ".endc"] \n]
sim::run lock [core_deck "lock run, N $n, band $band, trim $trim" $band $trim $controls $body]

# Edges at vdd/2
set table [measure::read_table [file join $folder lock.txt]]
set time [dict get $table time]
set half [expr {$vdd / 2}]
set ref_rises [measure::crossings $time [dict get $table v(xcore.ref)] $half rise]
set fb_rises [measure::crossings $time [dict get $table v(xcore.ring_n)] $half rise]
set mux_rises [measure::crossings $time [dict get $table v(xcore.mux_p)] $half rise]
set out_rises [measure::crossings $time [dict get $table v(clk_out)] $half rise]
set out_falls [measure::crossings $time [dict get $table v(clk_out)] $half fall]
if {[llength $ref_rises] < $window + 2} { sim::fail "only [llength $ref_rises] reference edges in the lock run" }

# Compares start at the second reference edge; the first one has no ring edge to meet
set errors [measure::injection_errors $fb_rises [lrange $ref_rises 1 end]]
if {[llength $errors] < $window + 1} { sim::fail "only [llength $errors] compares in the lock run" }
set start_error [expr {abs([lindex $errors 0]) / $tout}]
set lock_error [measure::worst_abs [lrange $errors end-[expr {$window - 1}] end]]

# Injected edges at clk_out: the first output rise after each injected mux edge
set injected {}
foreach tref_edge [lrange $ref_rises end-$window end] {
    set tmux [lindex $mux_rises [lsearch -bisect -real $mux_rises $tref_edge]+1]
    set tout_edge [lindex $out_rises [lsearch -bisect -real $out_rises $tmux]+1]
    if {$tmux eq "" || $tout_edge eq ""} { sim::fail "no injected edge after the reference edge at $tref_edge" }
    lappend injected $tout_edge
}
set counts [measure::periods_per_cycle $out_rises $injected]
set count_error 0
foreach count $counts { set count_error [expr {max($count_error, abs($count - $n))}] }
set spe [measure::spe $out_rises $injected]

# Spur and power over the last 16 reference cycles, from reference edge to reference edge
set t0 [lindex $ref_rises end-$window]
set t1 [lindex $ref_rises end]
set spur [measure::spur $out_rises $out_falls $t0 $t1 $fref $n]
set current [measure::mean_between $time [dict get $table i(vdd)] $t0 $t1]

sim::figure band $band
sim::figure trim $trim
sim::figure vctrl_start [format %.4f $vstart]
sim::figure fband_low_ghz [format %.4f [expr {$flow / 1e9}]]
sim::figure fband_high_ghz [format %.4f [expr {$fhigh / 1e9}]]
sim::figure start_error_ui [format %.4f $start_error]
sim::figure lock_error_ps [format %.3f [expr {$lock_error * 1e12}]]
sim::figure count_error $count_error
sim::figure spe_ps [format %.3f [expr {$spe * 1e12}]]
sim::figure spur_dbc [format %.2f $spur]
sim::figure power_mw [format %.4f [expr {$vdd * abs($current) * 1e3}]]
sim::figure cpu_s [sim::cpu_s]
