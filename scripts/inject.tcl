# Injection at the mux: the latest ring start that still hands its edge to ref, and the first half-period after an early ring's injection
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] ring.tcl]
source [file join [file dirname [info script]] pump.tcl]
source [file join [file dirname [info script]] behav.tcl]
source [file join [file dirname [info script]] core.tcl]

namespace eval inject {
    # A pulse on mux_p narrower than this share of an output period is a runt. A quarter period (55.6 ps
    # at N = 18) lies above the 45 ps low pulse that the line swallowed in the design review (R28).
    variable runt_share 0.25

    # An injected edge more than this off the usual delay after ref did not come from ref alone
    variable delay_tolerance 3e-12

    # The ring's periods after a handover, but for the first, stay within this share of their median
    variable period_tolerance 0.1

    # Periods skipped after an injected edge before the ring's own period is read: the first one
    # holds the injection's stretch and the second one the vctrl step
    variable settle_periods 2

    # Step of the repeat of a sweep run that stalled
    variable fallback_step 2e-12
}

# Time steps to try for a sweep run, in order: STEP, then fallback_step where STEP is larger
proc inject::steps {step} {
    variable fallback_step
    if {![string is double -strict $step] || !($step > 0 && $step < Inf)} { error "inject: step \"$step\" is not a positive time" }
    if {$step > $fallback_step} { return [list $step $fallback_step] }
    return [list $step]
}

proc inject::median {values} {
    if {[llength $values] == 0} { error "inject: median of an empty list" }
    measure::require_numbers median values $values
    set sorted [lsort -real $values]
    return [lindex $sorted [expr {[llength $sorted] / 2}]]
}

# Injected edges: for each reference rise, the first mux_p rise within half an output period UI
# after it, or "" where none comes
proc inject::injected {ref_rises mux_rises ui} {
    measure::require_increasing injected "reference rises" $ref_rises
    measure::require_increasing injected "mux rises" $mux_rises
    set edges {}
    foreach edge $ref_rises {
        set rise [lindex $mux_rises [lsearch -bisect -real $mux_rises $edge]+1]
        if {$rise eq "" || $rise - $edge > $ui / 2} { set rise "" }
        lappend edges $rise
    }
    return $edges
}

# Lateness in output periods UI of the ring at the reference edge NEXT, from its rises from the
# injected edge FROM up to NEXT: where its Nth period after FROM ends, less the edge ref gives there
# (NEXT plus DELAY). The rises are counted on from the one after settle_periods at the ring's own
# period (the median of the periods from there on), so a rise lost at the end of the cycle does
# not move it.
proc inject::lateness {mux_rises from next n delay ui} {
    variable settle_periods
    measure::require_increasing lateness "mux rises" $mux_rises
    measure::require_numbers lateness "edge times" [list $from $next $delay $ui]
    set rises [lmap rise $mux_rises { if {$rise < $from || $rise >= $next} continue; set rise }]
    if {[llength $rises] < $settle_periods + 3} {
        error "inject: [llength $rises] ring rises between [format %.1f [expr {$from * 1e12}]] ps and the next reference edge"
    }
    set periods [lmap earlier [lrange $rises $settle_periods end-1] later [lrange $rises $settle_periods+1 end] { expr {$later - $earlier} }]
    set would_be [expr {[lindex $rises $settle_periods] + ($n - $settle_periods) * [median $periods]}]
    return [expr {($would_be - $next - $delay) / $ui}]
}

# Handover at the reference edge INDEX. The reference cycle before it must hold exactly N ring
# cycles (COUNTS has one for each window between reference rises), its injected edge must come the
# usual delay after ref, neither the low pulse on mux_p before it nor the high pulse it starts may be
# a runt, and the ring must run on: N - 1 or N rises up to the next reference edge, and its periods
# after the first one, up to the (N - 1)th rise, each within period_tolerance of their median. The
# cycle's last rise belongs to the next handover, whose start can take it. Returns a dictionary of
# faults (a list, empty when the edge was handed over cleanly) and the injected edge's delay, the
# low pulse before it and its high pulse ("" where they are missing).
proc inject::handover {ref_rises mux_rises mux_falls counts injected index n usual ui} {
    variable runt_share
    variable delay_tolerance
    variable period_tolerance
    measure::require_increasing handover "mux falls" $mux_falls
    if {$index < 1 || $index + 1 >= [llength $ref_rises] || [llength $counts] != [llength $ref_rises] - 1} {
        error "inject: no whole reference cycle on each side of edge $index"
    }
    set found [dict create faults {} delay "" low "" high ""]
    set count [lindex $counts $index-1]
    if {$count != $n} { dict lappend found faults "$count ring cycles in the reference cycle before" }
    set edge [lindex $injected $index]
    if {$edge eq ""} { return [dict lappend found faults "no mux_p rise after ref"] }
    set delay [expr {$edge - [lindex $ref_rises $index]}]
    dict set found delay $delay
    if {abs($delay - $usual) > $delay_tolerance} {
        dict lappend found faults [format "injected edge %.2f ps after ref, %.2f ps usual" [expr {$delay * 1e12}] [expr {$usual * 1e12}]]
    }

    # runts on either side of the injected edge
    set runt [expr {$runt_share * $ui}]
    set before [lsearch -bisect -real $mux_falls $edge]
    set fall [lindex $mux_falls $before]
    set next [lindex $mux_falls $before+1]
    if {$fall eq "" || $next eq ""} { return [dict lappend found faults "no mux_p fall on each side of the injected edge"] }
    dict set found low [expr {$edge - $fall}]
    dict set found high [expr {$next - $edge}]
    foreach {name key} {"low pulse before" low "injected high pulse" high} {
        if {[dict get $found $key] < $runt} { dict lappend found faults [format "%s %.2f ps" $name [expr {[dict get $found $key] * 1e12}]] }
    }

    # the ring running on up to its last rise
    set end [lindex $ref_rises $index+1]
    set rises [lmap rise $mux_rises { if {$rise < $edge || $rise >= $end} continue; set rise }]
    if {[llength $rises] < $n - 1 || [llength $rises] > $n} {
        return [dict lappend found faults "[llength $rises] ring cycles from the injected edge to the next reference edge"]
    }
    set periods [lmap earlier [lrange $rises 1 $n-3] later [lrange $rises 2 $n-2] { expr {$later - $earlier} }]
    set middle [median $periods]
    foreach period $periods {
        if {abs($period - $middle) > $period_tolerance * $middle} {
            dict lappend found faults [format "a ring period of %.2f ps after it, %.2f ps usual" [expr {$period * 1e12}] [expr {$middle * 1e12}]]
        }
    }
    return $found
}

# Largest start whose handover and that of every smaller start passed, from STARTS and PASSED
# (1 or 0) in any order; an error when the smallest start failed
proc inject::latest_start {starts passed} {
    if {[llength $starts] == 0 || [llength $starts] != [llength $passed]} {
        error "inject: [llength $starts] starts and [llength $passed] verdicts"
    }
    measure::require_numbers latest_start starts $starts
    set pairs {}
    foreach start $starts verdict $passed {
        if {$verdict ni {0 1}} { error "inject: verdict \"$verdict\" is not 0 or 1" }
        lappend pairs [list $start $verdict]
    }
    set latest ""
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair start verdict
        if {!$verdict} break
        set latest $start
    }
    if {$latest eq ""} { error "inject: the earliest start, [lindex [lsort -real $starts] 0] UI, failed" }
    return $latest
}

# First high half-periods after the injected edges FIRSTS against the median of the others (free),
# and the narrowest pulse on mux_p, all from FROM up to UNTIL. Returns a dictionary of free, firsts,
# stretches (each first less free) and min_pulse, in seconds.
proc inject::early {mux_rises mux_falls firsts from until n} {
    measure::require_increasing early "mux rises" $mux_rises
    measure::require_increasing early "mux falls" $mux_falls
    measure::require_numbers early "injected edges" $firsts
    if {[llength $firsts] == 0} { error "inject: no injected edge for the early figures" }
    set highs {}
    set others {}
    foreach rise $mux_rises {
        if {$rise < $from} continue
        set fall [lindex $mux_falls [lsearch -bisect -real $mux_falls $rise]+1]
        if {$fall eq "" || $fall > $until} break
        if {$rise in $firsts} { lappend highs [expr {$fall - $rise}] } else { lappend others [expr {$fall - $rise}] }
    }
    if {[llength $highs] != [llength $firsts]} { error "inject: [llength $highs] whole high half-periods after [llength $firsts] injected edges" }
    if {[llength $others] < $n - 2} { error "inject: only [llength $others] free-running half-periods" }
    set free [median $others]

    set edges [lmap edge [lsort -real [concat $mux_rises $mux_falls]] { if {$edge < $from || $edge > $until} continue; set edge }]
    if {[llength $edges] < 2} { error "inject: no whole pulse on mux_p" }
    set min_pulse Inf
    foreach t0 [lrange $edges 0 end-1] t1 [lrange $edges 1 end] {
        set min_pulse [expr {min($min_pulse, $t1 - $t0)}]
    }
    return [dict create free $free firsts $highs stretches [lmap high $highs { expr {$high - $free} }] min_pulse $min_pulse]
}

# Handovers of a sweep run from its edges: ref rises, mux_p rises and falls. The first reference
# edge takes the ring at whatever phase it has run to since reset, and the cycle after it runs
# early. The edge that the second reference edge injects sets the usual delay after ref and gives
# the early figures (inject::early from the end of the first injected high pulse up to UNTIL,
# before vctrl first steps). Every later reference edge is a handover, judged in run order up to
# the first that fails. Returns a dictionary of usual, early, starts (the measured lateness before
# each handover judged), handovers (inject::handover's dictionary for each) and latest
# (inject::latest_start).
proc inject::sweep {ref_rises mux_rises mux_falls n ui until} {
    set injected [injected $ref_rises $mux_rises $ui]
    set counts [measure::cycle_counts $mux_rises $ref_rises]
    lassign $injected edge0 edge1
    if {$edge0 eq "" || $edge1 eq ""} { error "inject: no injected edge at the first two reference edges" }
    measure::require_increasing sweep "mux falls" $mux_falls
    set from [lindex $mux_falls [lsearch -bisect -real $mux_falls $edge0]+1]
    if {$from eq ""} { error "inject: the first injected high pulse does not end" }
    set usual [expr {$edge1 - [lindex $ref_rises 1]}]
    set early [early $mux_rises $mux_falls [list $edge1] $from $until $n]

    set starts {}
    set handovers {}
    for {set index 1} {$index < [llength $counts]} {incr index} {
        set previous [lindex $injected $index-1]
        if {$previous eq ""} { error "inject: no injected edge after reference edge [expr {$index - 1}]" }
        lappend starts [lateness $mux_rises $previous [lindex $ref_rises $index] $n $usual $ui]
        lappend handovers [handover $ref_rises $mux_rises $mux_falls $counts $injected $index $n $usual $ui]
        if {[llength [dict get [lindex $handovers end] faults]]} break
    }
    set passed [lmap found $handovers { expr {[llength [dict get $found faults]] == 0} }]
    return [dict create usual $usual early $early starts $starts handovers $handovers latest [latest_start $starts $passed]]
}

# The bench runs only when this script is run, not when a test sources it
if {![info exists ::argv0] || [file normalize [info script]] ne [file normalize $::argv0]} return

set folder [sim::folder inject]
set vdd [sim::param vdd]
set fref 250e6
set tref [expr {1.0 / $fref}]
set counts [core::setting INJECT_N {14 18}]
foreach n $counts {
    if {![string is integer -strict $n] || $n < 14 || $n > 18} { sim::fail "N = \"$n\" is outside the 14 to 18 the design divides by" }
}

# A 3 ps step took 0.71 of the transient CPU of 2 ps (tt, on 4762ec9, seven late starts). The ring
# ran 0.15 to 0.18% slower, so every start read 0.015 to 0.019 UI later at N = 14 and 0.031 to
# 0.036 UI later at N = 18, under the sweep's 0.05 UI at its top, and each start passed or failed
# as at 2 ps. The first half-period's stretch moved by -0.09 and -0.15 ps, the narrowest pulse by
# +0.20 ps and the injected edge's delay by +0.20 and +0.25 ps. At ff it stalls (see below).
set step [core::setting INJECT_STEP 3e-12]

# Starts in output periods, positive for a late ring: one early cycle, then the sweep. The sweep
# steps by 0.1 UI up to 0.4 and by 0.05 UI to 0.45, and it looks for no failure above that.
set early_start -0.2
set sweep [core::setting INJECT_SWEEP {0.1 0.2 0.3 0.4 0.45}]

# Reset lets go at 0.5 ns, and ref_in rises at 1 ns and every 4 ns after. The ring runs free until
# the counter's early select hands it to ref at the first reference edge.
set release 0.5e-9
set first 1e-9

# Tuning curve of BAND from ring runs 50 mV apart, from vpreset, where the search measured FREQUENCY,
# until it spans the frequencies GOALS. Returns v f pairs in rising v.
proc curve {band n vpreset frequency goals} {
    set slowest [tcl::mathfunc::min {*}$goals]
    set fastest [tcl::mathfunc::max {*}$goals]
    set points [list $vpreset $frequency]
    for {set runs 0} {[lindex $points 1] > $slowest} {incr runs} {
        if {$runs == 4} { sim::fail "band $band is still above [format %.4f [expr {$slowest * 1e-9}]] GHz at vctrl [lindex $points 0] V: $points" }
        set v [format %.4f [expr {[lindex $points 0] - 0.05}]]
        set points [linsert $points 0 $v [ring::frequency $band $v $n [expr {0.9 * $slowest}]]]
    }
    for {set runs 0} {[lindex $points end] < $fastest} {incr runs} {
        if {$runs == 4} { sim::fail "band $band is still below [format %.4f [expr {$fastest * 1e-9}]] GHz at vctrl [lindex $points end-1] V: $points" }
        set v [format %.4f [expr {[lindex $points end-1] + 0.05}]]
        lappend points $v [ring::frequency $band $v $n [expr {0.9 * $slowest}]]
    }
    return $points
}

proc deck {title n band controls body} {
    set lines [list "* $title" [sim::header] [sim::cells {refbuf injmux sq dlstage capbank selcnt pfd outbuf presc}] [sim::parents dline]]
    # rshunt: the counter's dynamic nodes float at DC, and at ff -40 C the operating point fails without it
    lappend lines ".options method=trap rshunt=1e9 klu" "vdd vdd 0 {vdd}" "vlo lo 0 0"
    lappend lines [core::levels b $band 5] [core::levels n $n 5] $controls

    # The ramp current as the bias gives it: eight units, eight thirds of C_sc * vdd/2 * f_ref, since
    # three such units carry the switched capacitor's charge. It comes from an ideal source that
    # stops within about 50 mV of vdd, as the bias's PMOS output does, because a bare current source
    # drove iramp far above vdd while ref_in was low and the operating point at ss failed.
    lappend lines ".param ramp_current = {81f*cpass*vdd/2*250e6*8/3}" \
        "Biramp vdd iramp I = ramp_current * tanh((v(vdd) - v(iramp)) / 0.05)"

    # the core's blocks, the PFD disabled (cp_en low) and no pump
    lappend lines "xref vdd 0 ref_in ref refb clk_ref iramp n0 n1 n4 pre refbuf"
    lappend lines "xmux vdd 0 fb_p fb_n ref refb sel selb mux_p mux_n injmux"
    lappend lines "xcnt vdd 0 fb_p mux_p inj_en n0 n1 n2 n3 n4 rstb sel selb gate pre selcnt"
    lappend lines "xline vdd 0 mux_p mux_n ring_p ring_n vctrl b0 b1 b2 b3 b4 dline"
    lappend lines "xsq vdd 0 ring_p ring_n fb_p fb_n sq"
    lappend lines "xpfd vdd 0 ref fb_p gate lo up upb dn dnb early pfd"
    lappend lines "xout vdd 0 ring_p clk_out outbuf" "cload clk_out 0 {20f*cpass}"
    lappend lines "xpre vdd 0 ring_n rstb mon_clk presc"
    lappend lines [core::logic_load clk_ref] [core::logic_load mon_clk] [core::logic_load early]
    foreach net {ref refb mux_p mux_n ring_p ring_n fb_p fb_n sel selb gate up upb dn dnb iramp pre} {
        lappend lines "cw_$net $net 0 {cwire*cpass}"
    }
    lappend lines $body ".end"
    return [join $lines \n]
}

set vpreset [ring::vpreset]
set late_starts {}
set stretches {}
set min_pulse Inf
foreach n $counts {
    set ui [expr {$tref / $n}]
    set target [expr {$n * $fref}]
    set starts [concat $early_start $sweep]
    set goals [lmap start $starts { expr {$target / (1.0 + $start / $n)} }]

    # Band from the logic's search at vpreset, its tuning curve over the starts, and the vctrl of each
    if {[catch {ring::walk [list ring::probe $vpreset $n] $n $fref} walked]} { sim::fail "band search: $walked" }
    lassign $walked band visited
    set points [curve $band $n $vpreset [dict get $visited $band] $goals]
    set levels {}
    foreach goal $goals {
        set level [core::crossing $points $goal]
        if {$level eq ""} { sim::fail "band $band does not reach [format %.4f [expr {$goal * 1e-9}]] GHz at N = $n: $points" }
        lappend levels $level
    }

    # vctrl steps 1.5 output periods after each ref_in edge, once the injected high half-period is
    # over. The last level holds over one more cycle, which counts the last handover's ring cycles.
    set pwl [list 0 [lindex $levels 0]]
    set cycle 0
    foreach level [lrange $levels 1 end] {
        incr cycle
        set t [expr {$first + $cycle * $tref + 1.5 * $ui}]
        lappend pwl [format %.6g $t] [lindex $pwl end] [format %.6g [expr {$t + 10e-12}]] $level
    }

    # The run ends one output period after the last ref_in edge. ref rose 115 to 155 ps after ref_in
    # at tt, ss and ff in the sign-off run on b5e440c.
    set cycles [expr {[llength $levels] + 1}]
    set stop [expr {$first + $cycles * $tref + $ui}]

    set controls [join [list \
        "vsrc src 0 pulse(0 {vdd} [expr {$first - 10e-12}] 20p 20p [expr {$tref / 2 - 20e-12}] $tref)" \
        "rsrc src ref_in {200*rpass}" "cw_ref_in ref_in 0 {cwire*cpass}" \
        "vinj inj_en 0 {vdd}" "vrst rstb 0 pwl(0 0 $release 0 [expr {$release + 20e-12}] {vdd})" \
        "vctrl vctrl 0 pwl([join $pwl])"] \n]

    # At ff (-40 C) the run at 3 ps stalled at the first ref_in edge at N = 14 and 18 (on 4762ec9), so
    # a stalled run is repeated at 2 ps. Driving ref_in without its 200 ohm only moved the stall, to
    # 20 ns at N = 14, which wasted more.
    if {[catch {inject::steps $step} tries]} { sim::fail $tries }
    set before [sim::cpu_s]
    foreach used $tries {
        set name [expr {$used == [lindex $tries 0] ? "inject$n" : "inject${n}_fine"}]
        set body [join [list ".save v(ref) v(mux_p)" ".control" "set wr_singlescale" "set wr_vecnames" \
            "tran $used $stop 0 $used" "wrdata $name.txt v(ref) v(mux_p)" [sim::end_marker] ".endc"] \n]
        set stall [expr {$used == [lindex $tries end] ? "fail" : "report"}]
        if {[sim::run $name [deck "injection sweep, N $n, band $band" $n $band $controls $body] $stall] ne "stalled"} break
    }
    set transient [expr {[sim::cpu_s] - $before}]

    if {[catch {measure::read_table [file join $folder $name.txt]} table]} { sim::fail "N $n: $table" }
    set time [dict get $table time]
    set half [expr {$vdd / 2}]
    set ref_rises [measure::crossings $time [dict get $table v(ref)] $half rise]
    set mux_rises [measure::crossings $time [dict get $table v(mux_p)] $half rise]
    set mux_falls [measure::crossings $time [dict get $table v(mux_p)] $half fall]
    if {[llength $ref_rises] != $cycles + 1} { sim::fail "N $n: [llength $ref_rises] reference edges, [expr {$cycles + 1}] due" }
    if {[catch {inject::sweep $ref_rises $mux_rises $mux_falls $n $ui [expr {$first + $tref + 1.5 * $ui}]} found]} {
        sim::fail "N $n: $found"
    }
    foreach start [lrange $starts 0 [llength [dict get $found starts]]-1] late [dict get $found starts] handover [dict get $found handovers] {
        set faults [dict get $handover faults]
        set widths [lmap key {delay low high} {
            set value [dict get $handover $key]
            if {$value eq ""} { string cat - } else { format %.2f [expr {$value * 1e12}] }
        }]
        puts stderr [format "inject N %d: start %+.2f UI set, %+.4f UI measured, delay %s, low %s, high %s ps: %s" $n $start $late {*}$widths \
            [expr {[llength $faults] ? [join $faults {, }] : "handed over"}]]
    }
    set latest [dict get $found latest]
    set early [dict get $found early]
    lappend stretches {*}[dict get $early stretches]
    set min_pulse [expr {min($min_pulse, [dict get $early min_pulse])}]
    lappend late_starts $latest
    puts stderr "inject N $n: tuning curve $points, vctrl [lmap level $levels { format %.4f $level }]"
    puts stderr [format "inject N %d: band %d, usual delay %.2f ps, free half-period %.2f ps, first half-period %s ps, transient %.1f s at %g ps, cpu %s s" \
        $n $band [expr {[dict get $found usual] * 1e12}] [expr {[dict get $early free] * 1e12}] \
        [lmap value [dict get $early firsts] {format %.2f [expr {$value * 1e12}]}] $transient [expr {$used * 1e12}] [sim::cpu_s]]
}

foreach latest $late_starts { sim::figure late_start_max_ui [format %.4f $latest] }
set worst_stretch [measure::worst_signed $stretches]
sim::figure first_half_error_ps [format %.3f [expr {abs($worst_stretch) * 1e12}]]
sim::figure first_half_stretch_ps [format %.3f [expr {$worst_stretch * 1e12}]]
sim::figure min_pulse_ps [format %.2f [expr {$min_pulse * 1e12}]]
sim::figure cpu_s [sim::cpu_s]
