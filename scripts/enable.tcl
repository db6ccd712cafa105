# Pump enable released at a compare's reference edge and 20 ps either side, on the whole transistor core
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] ring.tcl]
source [file join [file dirname [info script]] pump.tcl]
source [file join [file dirname [info script]] behav.tcl]
source [file join [file dirname [info script]] core.tcl]

namespace eval enable {
    # vctrl is read this long before a compare's first pulse and after its last one
    variable guard 100e-12
    variable settle 100e-12
}

# First pulse that rises across LEVEL from T0 up to T1, as a dictionary of rise, fall, width and
# count (the pulses rising in that span). With no rise the width is 0 and rise and fall are empty.
# A pulse still high at the end of the waveform is an error, since its width is unknown.
proc enable::pulse {times values level t0 t1} {
    foreach {label value} [list start $t0 end $t1 level $level] {
        if {![string is double -strict $value] || !(abs($value) < Inf)} { error "enable::pulse: $label \"$value\" is not a number" }
    }
    if {!($t1 > $t0)} { error "enable::pulse: the span ends at $t1, before its start at $t0" }
    set rises [measure::crossings $times $values $level rise]
    set falls [measure::crossings $times $values $level fall]
    set inside [lmap rise $rises { expr {$rise >= $t0 && $rise < $t1 ? $rise : [continue]} }]
    if {![llength $inside]} { return [dict create rise "" fall "" width 0.0 count 0] }
    set rise [lindex $inside 0]
    set fall [lindex $falls [lsearch -bisect -real $falls $rise]+1]
    if {$fall eq ""} {
        error [format "enable::pulse: the pulse rising at %.4f ns has not fallen by the end at %.4f ns" \
            [expr {$rise * 1e9}] [expr {[lindex $times end] * 1e9}]]
    }
    return [dict create rise $rise fall $fall width [expr {$fall - $rise}] count [llength $inside]]
}

# One compare at the reference edge EDGE: the up and dn pulses rising within half a reference period
# of it, and the step of vctrl from before the earlier of the edge and the first rise to after the
# later of the edge and the last fall. A pulse can outlast the compare, so its fall may lie past the
# next reference edge. The ring's edges ripple vctrl by about 0.25 mV peak to peak at tt, so vctrl
# is averaged over one output PERIOD on either side. Returns up, dn and step with the pulses'
# dictionaries (up_pulse, dn_pulse) and the ends of the compare (before, after).
proc enable::compare {table vdd edge tref period} {
    variable guard
    variable settle
    foreach name {time v(xcore.up) v(xcore.dn) v(vctrl)} {
        if {![dict exists $table $name]} { error "enable::compare: the table has no column $name" }
    }
    set time [dict get $table time]
    set half [expr {$vdd / 2}]
    set t0 [expr {$edge - $tref / 2}]
    set t1 [expr {$edge + $tref / 2}]
    set result [dict create]
    set first $edge
    set last $edge
    foreach side {up dn} {
        set pulse [pulse $time [dict get $table v(xcore.$side)] $half $t0 $t1]
        if {[dict get $pulse count] > 1} {
            error [format "enable::compare: %d %s pulses in the compare at %.4f ns" [dict get $pulse count] $side [expr {$edge * 1e9}]]
        }
        if {[dict get $pulse rise] ne ""} {
            set first [expr {min($first, [dict get $pulse rise])}]
            set last [expr {max($last, [dict get $pulse fall])}]
        }
        dict set result $side [dict get $pulse width]
        dict set result ${side}_pulse $pulse
    }
    set before [expr {$first - $guard}]
    set after [expr {$last + $settle}]
    set vctrl [dict get $table v(vctrl)]
    dict set result before $before
    dict set result after $after
    set level_before [measure::mean_between $time $vctrl [expr {$before - $period}] $before]
    set level_after [measure::mean_between $time $vctrl $after [expr {$after + $period}]]
    dict set result step [expr {$level_after - $level_before}]
    return $result
}

# The bench runs only when this script is run, not when a test sources it
if {![info exists ::argv0] || [file normalize [info script]] ne [file normalize $::argv0]} return

set folder [sim::folder [core::setting ENABLE_RUN enable]]
set vdd [sim::param vdd]
set half [expr {$vdd / 2}]
set n [core::setting SIGNOFF_N [core::setting N 16]]
set fref 250e6
set tref [expr {1.0 / $fref}]
set tout [expr {$tref / $n}]
set target [expr {$n * $fref}]
set trim [core::trim_preset]

# Reference edges are counted from 0 at the first injection. Edge 1 is the first compare, which
# passes with the pump held off, and cp_en is released at edge 2, so the ring has been injected
# twice before it. Each run is five reference cycles long, to 2 ns after edge 4. With cp_en 10 ps
# ahead of edge 2 at tt, up held for 3.65 ns and the next compare's up rose at edge 3 and was still
# high at the end of a four-cycle run, so the fifth cycle lets it fall.
set first 2e-9
set release_edge 2
set cycles 5
set offsets [core::setting ENABLE_OFFSETS {lead20 -20e-12 edge 0 lag20 20e-12}]
if {[llength $offsets] % 2} { sim::fail "ENABLE_OFFSETS takes label and offset pairs, got \"$offsets\"" }
foreach {label offset} $offsets {
    if {![regexp {^\w+$} $label] || ![string is double -strict $offset] || abs($offset) > 1e-9} {
        sim::fail "ENABLE_OFFSETS: \"$label $offset\" is not a label and an offset within 1 ns"
    }
}

# Band from the logic's search, started at the lock point
set band [core::search_band $n $fref]
set fast_end [core::fast_end $band $n [expr {1.01 * $target}]]
set points [core::tuning $band $n $fast_end]
if {$target < [lindex $points 1]} { sim::fail "band $band cannot slow down to the target: $points" }
set vstart [core::start_vctrl $band $n $points $fast_end $target]
lassign [core::bias_start 200] bias bias_ic

# Controls as in the lock run, with cp_en from a 20 ps edge behind 200 ohm. RELEASE is the middle
# of that edge, or "" to hold the pump off.
proc controls {release} {
    global first tref vstart bias_ic
    if {$release eq ""} {
        set enable "vcpen cp_en_source 0 0"
    } else {
        set enable [format "vcpen cp_en_source 0 pwl(0 0 %.6e 0 %.6e {vdd})" [expr {$release - 10e-12}] [expr {$release + 10e-12}]]
    }
    return [join [list \
        "vsrc src 0 pulse(0 {vdd} [expr {$first - 10e-12}] 20p 20p [expr {$tref / 2 - 20e-12}] $tref)" \
        "rsrc src ref_in {200*rpass}" \
        "vinj inj_en 0 {vdd}" "vpre preset 0 0" \
        $enable "rcpen cp_en_source cp_en {200*rpass}" "cw_cp_en cp_en 0 {cwire*cpass}" \
        "venb enb 0 0" "vrst rstb 0 pwl(0 0 1n 0 1.02n {vdd})" \
        ".ic v(vctrl)=$vstart" $bias_ic] \n]
}

# Run at a 2 ps step with trap, as the lock run, writing NAME.txt
set vectors {v(xcore.ref) v(xcore.fb_p) v(xcore.up) v(xcore.dn) v(cp_en) v(vctrl)}
proc run {name title release stop} {
    global vectors band trim folder n
    set body [join [list ".save [join $vectors]" ".control" "set wr_singlescale" "set wr_vecnames" \
        [format "tran 2p %.6e 0 2p" $stop] "wrdata $name.txt [join $vectors]" [sim::end_marker] ".endc"] \n]
    sim::run $name [core::deck "$title, N $n, band $band, trim $trim" $n $band $trim [controls $release] $body]
    return [measure::read_table [file join $folder $name.txt]]
}

# Reference rise at the PFD of edge INDEX in a run
proc reference_edge {table index} {
    global half
    set rises [measure::crossings [dict get $table time] [dict get $table v(xcore.ref)] $half rise]
    if {[llength $rises] <= $index} { sim::fail "only [llength $rises] reference edges, edge $index was wanted" }
    return [lindex $rises $index]
}

# Reference edge of the release compare, from a run with the pump held off to 0.5 ns past it
set table [run edge_find "reference edge with the pump off" "" [expr {$first + $release_edge * $tref + 0.5e-9}]]
set reference [reference_edge $table $release_edge]
if {abs($reference - $first - $release_edge * $tref) > 0.5e-9} {
    sim::fail [format "reference edge %d reads %.4f ns, not within 0.5 ns of its source" $release_edge [expr {$reference * 1e9}]]
}
set fb_rises [measure::crossings [dict get $table time] [dict get $table v(xcore.fb_p)] $half rise]
set ring_error [lindex [measure::injection_errors $fb_rises [list $reference]] 0]
if {$ring_error eq ""} { sim::fail "no ring edge around the reference edge at $reference" }

set results {}
foreach {label offset} $offsets {
    set table [run $label "pump enabled $label" [expr {$reference + $offset}] [expr {$cycles * $tref}]]
    set edge [reference_edge $table $release_edge]
    set next [reference_edge $table [expr {$release_edge + 1}]]
    set releases [measure::crossings [dict get $table time] [dict get $table v(cp_en)] $half rise]
    if {[llength $releases] != 1} { sim::fail "$label: cp_en crosses vdd/2 [llength $releases] times on the way up" }
    if {[catch {enable::compare $table $vdd $edge $tref $tout} found]} { sim::fail "$label, first compare: $found" }
    if {[catch {enable::compare $table $vdd $next $tref $tout} found_next]} { sim::fail "$label, next compare: $found_next" }
    dict set results $label [list [expr {[lindex $releases 0] - $edge}] $found $found_next]
}

sim::figure band $band
sim::figure trim $trim
sim::figure vctrl_start [format %.4f $vstart]
sim::figure cycles $cycles
sim::figure ref_edge_ns [format %.4f [expr {$reference * 1e9}]]
sim::figure ring_error_ps [format %.3f [expr {$ring_error * 1e12}]]
dict for {label result} $results {
    lassign $result release found found_next
    sim::figure ${label}_release_ps [format %.2f [expr {$release * 1e12}]]
    foreach which {first next} compare [list $found $found_next] {
        sim::figure ${label}_${which}_up_ps [format %.2f [expr {[dict get $compare up] * 1e12}]]
        sim::figure ${label}_${which}_dn_ps [format %.2f [expr {[dict get $compare dn] * 1e12}]]
        sim::figure ${label}_${which}_step_mv [format %.3f [expr {[dict get $compare step] * 1e3}]]
    }
}
sim::figure cpu_s [sim::cpu_s]
