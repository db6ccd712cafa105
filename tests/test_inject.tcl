# Unit tests of the injection bench's figures

set here [file dirname [info script]]
source [file join $here .. scripts inject.tcl]

# A sweep run at N on made-up edges: reference rises every 4 ns from 1.5 ns, and a ring that injects
# 12 ps after each of them, stretches its first period by 20 ps and then runs at the period that
# puts its Nth period's end START output periods after the next reference edge's 12 ps. A late
# ring's last high phase is cut 0.3 output periods before the next reference edge. CHANGES maps a
# cycle to settings for it alone: delay (of its injected edge), high (added to its injected high
# pulse), force (where a late ring's last high phase is cut), drop (its last rise is lost), stall
# (added to its first period; rises then due within half an output period of the next reference
# edge are lost), skip (the rise of that index after the injected one is lost) and extra (the rise
# of that index has a second pulse in its period).
proc run_edges {n starts {changes {}}} {
    set tref 4e-9
    set ui [expr {$tref / $n}]
    set ref {}
    for {set cycle 0} {$cycle <= [llength $starts]} {incr cycle} { lappend ref [expr {1.5e-9 + $cycle * $tref}] }
    set rises {}
    set falls {}
    set previous ""
    set cycle 0
    foreach start $starts {
        set settings [dict create delay 12e-12 high 0 force 0.3 drop 0 stall 0 skip 0 extra 0]
        if {[dict exists $changes $cycle]} { set settings [dict merge $settings [dict get $changes $cycle]] }
        dict with settings {}
        set t0 [lindex $ref $cycle]
        set t1 [lindex $ref $cycle+1]
        set r0 [expr {$t0 + $delay}]
        set period [expr {($t1 + 12e-12 + $start * $ui - $r0 - 20e-12) / $n}]
        if {$previous eq ""} { set previous $period }

        # the injected high pulse runs at the period of the cycle before, as vctrl steps after it
        lappend rises $r0
        lappend falls [expr {$r0 + $previous / 2 + $high}]
        for {set index 1} {$index < $n} {incr index} {
            set rise [expr {$r0 + 20e-12 + $stall + $index * $period}]
            if {($drop && $index == $n - 1) || $index == $skip || ($stall > 0 && $rise > $t1 - $ui / 2)} continue
            set fall [expr {$rise + $period / 2}]
            if {$start > 0 && $index == $n - 1} { set fall [expr {min($fall, $t1 - $force * $ui)}] }
            if {$index == $extra} {
                lappend rises $rise [expr {$rise + $period / 2}]
                lappend falls [expr {$rise + $period / 4}] [expr {$rise + 3 * $period / 4}]
                continue
            }
            lappend rises $rise
            lappend falls $fall
        }
        set previous $period
        incr cycle
    }
    set last [expr {[lindex $ref end] + 12e-12}]
    lappend rises $last
    lappend falls [expr {$last + $previous / 2}]
    return [list $ref $rises $falls]
}

# Sweep at N with the early figures read up to 1.5 output periods after the second reference edge
proc sweep {n starts {changes {}}} {
    lassign [run_edges $n $starts $changes] ref rises falls
    set ui [expr {4e-9 / $n}]
    return [inject::sweep $ref $rises $falls $n $ui [expr {5.5e-9 + 1.5 * $ui}]]
}

set ui14 [expr {4e-9 / 14}]
set period0 [expr {(4e-9 - 0.2 * $ui14 - 20e-12) / 14}]

# Median

check inject_median_odd {inject::median {3e-12 1e-12 2e-12}} 2e-12 1e-24
check inject_median_even {inject::median {4e-12 1e-12 3e-12 2e-12}} 3e-12 1e-24
check_error inject_median_empty {inject::median {}} "*empty list*"
check_error inject_median_garbled {inject::median {1e-12 x}} "*not a finite number*"

# Steps of a sweep run: a stalled run above 2 ps is repeated at 2 ps

check inject_steps_coarse {inject::steps 3e-12} {3e-12 2e-12} 1e-18
check inject_steps_fallback {inject::steps 2e-12} {2e-12} 1e-18
check inject_steps_fine {inject::steps 1e-12} {1e-12} 1e-18
check_error inject_steps_garbled {inject::steps 3ps} "*step \"3ps\" is not a positive time*"
check_error inject_steps_zero {inject::steps 0} "*not a positive time*"

# Injected edges: the first mux rise within half an output period after each reference rise

check inject_injected {inject::injected {1e-9 2e-9 3e-9} {0.5e-9 1.012e-9 1.3e-9 2.2e-9 3.01e-9} 285e-12} {1.012e-9 {} 3.01e-9}
check_error inject_injected_backwards {inject::injected {2e-9 1e-9} {1.1e-9} 285e-12} "*go backwards*"
check_error inject_injected_garbled {inject::injected {1e-9} {1.1e-9 x} 285e-12} "*not a finite number*"

# Lateness from the ring's own periods, with the first one stretched by 20 ps and the second one as
# long as the rest

proc cycle_rises {start n {drop 0}} {
    set ui [expr {4e-9 / $n}]
    set period [expr {(4e-9 + $start * $ui - 20e-12) / $n}]
    set rises [list 1.512e-9]
    for {set index 1} {$index < $n - $drop} {incr index} { lappend rises [expr {1.512e-9 + 20e-12 + $index * $period}] }
    return $rises
}
check inject_lateness_late {inject::lateness [cycle_rises 0.35 14] 1.512e-9 5.5e-9 14 12e-12 $ui14} 0.35 1e-9
check inject_lateness_early {inject::lateness [cycle_rises -0.2 14] 1.512e-9 5.5e-9 14 12e-12 $ui14} -0.2 1e-9
check inject_lateness_18 {inject::lateness [cycle_rises 0.45 18] 1.512e-9 5.5e-9 18 12e-12 [expr {4e-9 / 18}]} 0.45 1e-9
check inject_lateness_last_lost {inject::lateness [cycle_rises 0.5 14 1] 1.512e-9 5.5e-9 14 12e-12 $ui14} 0.5 1e-9
check inject_lateness_delay {inject::lateness [cycle_rises 0.35 14] 1.512e-9 5.5e-9 14 20e-12 $ui14} [expr {0.35 - 8e-12 / $ui14}] 1e-9
check_error inject_lateness_swapped {inject::lateness [cycle_rises 0.35 14] 5.5e-9 1.512e-9 14 12e-12 $ui14} "*0 ring rises between 5500.0 ps*"
check_error inject_lateness_garbled {inject::lateness [cycle_rises 0.35 14] 1.512e-9 nan 14 12e-12 $ui14} "*not a finite number*"

# Largest start with every smaller one passed, in any order

check inject_latest_all {inject::latest_start {-0.2 0.1 0.3 0.45} {1 1 1 1}} 0.45
check inject_latest_all_reversed {inject::latest_start {0.45 0.3 0.1 -0.2} {1 1 1 1}} 0.45
check inject_latest_fail {inject::latest_start {-0.2 0.1 0.3 0.45} {1 1 1 0}} 0.3
check inject_latest_fail_reversed {inject::latest_start {0.45 0.3 0.1 -0.2} {0 1 1 1}} 0.3
check inject_latest_smaller_failed {inject::latest_start {-0.2 0.1 0.35 0.3} {1 1 1 0}} 0.1
check inject_latest_smaller_failed_reversed {inject::latest_start {0.3 0.35 0.1 -0.2} {0 1 1 1}} 0.1
check_error inject_latest_earliest {inject::latest_start {0.1 -0.2} {1 0}} "*earliest start, -0.2 UI, failed*"
check_error inject_latest_lengths {inject::latest_start {0.1 0.2} {1}} "*2 starts and 1 verdicts*"
check_error inject_latest_empty {inject::latest_start {} {}} "*0 starts*"
check_error inject_latest_verdict {inject::latest_start {0.1 0.2} {1 yes}} "*verdict \"yes\"*"
check_error inject_latest_garbled {inject::latest_start {0.1 x} {1 1}} "*not a finite number*"

# A clean sweep at N = 14: an early cycle, three late ones and the tail

set clean [sweep 14 {-0.2 0.1 0.3 0.45 0.5}]
check inject_sweep_starts {dict get $clean starts} {-0.2 0.1 0.3 0.45} 1e-9
check inject_sweep_faults {lmap found [dict get $clean handovers] { dict get $found faults }} {{} {} {} {}}
check inject_sweep_delays {lmap found [dict get $clean handovers] { dict get $found delay }} {12e-12 12e-12 12e-12 12e-12} 1e-18
# The low pulse before a handover ends the early ring's last free high phase, the ring 0.1 UI late
# at its own fall, and the later ones at the cut
check inject_sweep_low {lmap found [dict get $clean handovers] { dict get $found low }} \
    [list [expr {$period0 / 2 + 0.2 * $ui14}] [expr {(4e-9 + 0.1 * $ui14 - 20e-12) / 28 - 0.1 * $ui14}] \
        [expr {12e-12 + 0.3 * $ui14}] [expr {12e-12 + 0.3 * $ui14}]] 1e-18
check inject_sweep_latest {dict get $clean latest} 0.45 1e-9
check inject_sweep_usual {dict get $clean usual} 12e-12 1e-18
check inject_usual_not_first {dict get [sweep 14 {-0.2 0.1 0.3 0.45 0.5} {0 {delay 20e-12}}] usual} 12e-12 1e-18
set found [sweep 14 {-0.2 0.1 0.3 0.45 0.5} {1 {delay 16e-12}}]
check inject_usual_second {dict get $found usual} 16e-12 1e-18
check inject_usual_second_fault {dict get [lindex [dict get $found handovers] end] faults} {{injected edge 12.00 ps after ref, 16.00 ps usual}}
check inject_usual_second_latest {dict get $found latest} [expr {-0.2 - 4e-12 / $ui14}] 1e-9
check inject_sweep_18 {dict get [sweep 18 {-0.2 0.2 0.4 0.5}] latest} 0.4 1e-9

# A run that ends after the last reference edge but before its injected edge judges the same
set cut [apply {{ui} {
    lassign [run_edges 14 {-0.2 0.1 0.3 0.45 0.5}] ref rises falls
    inject::sweep $ref [lrange $rises 0 end-1] [lrange $falls 0 end-1] 14 $ui [expr {5.5e-9 + 1.5 * $ui}]
}} $ui14]
check inject_cut_end_starts {dict get $cut starts} {-0.2 0.1 0.3 0.45} 1e-9
check inject_cut_end_faults {lmap found [dict get $cut handovers] { dict get $found faults }} {{} {} {} {}}
check inject_cut_end_latest {dict get $cut latest} 0.45 1e-9

# Early figures: free half-period of the early cycle, the high pulse injected after it (2 ps short)
# and the narrowest pulse. The first injection takes the ring at any phase, so its own high pulse
# (3 ps long) is no part of them.
set early [dict get [sweep 14 {-0.2 0.1 0.3 0.45} {0 {high 3e-12} 1 {high -2e-12}}] early]
check inject_early_free {dict get $early free} [expr {$period0 / 2}] 1e-18
check inject_early_stretches {dict get $early stretches} {-2e-12} 1e-18
check inject_early_min_pulse {dict get $early min_pulse} [expr {$period0 / 2 - 2e-12}] 1e-18
set early [dict get [sweep 14 {-0.2 0.1 0.3 0.45} {0 {high -4e-12} 1 {high 1e-12}}] early]
check inject_early_stretch_long {dict get $early stretches} {1e-12} 1e-18
check inject_early_min_pulse_first {dict get $early min_pulse} [expr {$period0 / 2}] 1e-18
check_error inject_early_none {
    lassign [run_edges 14 {-0.2 0.1}] ref rises falls
    inject::early $rises $falls {} 1.2e-9 5.9e-9 14
} "*no injected edge for the early figures*"
check_error inject_early_short {
    lassign [run_edges 14 {-0.2 0.1}] ref rises falls
    inject::early $rises $falls [lrange $rises 0 0] 1.2e-9 2.5e-9 14
} "*only 2 free-running half-periods*"
check_error inject_early_open {
    lassign [run_edges 14 {-0.2 0.1}] ref rises falls
    inject::early $rises $falls [lrange $rises 14 14] 1.2e-9 5.55e-9 14
} "*0 whole high half-periods after 1 injected edges*"

# Failed handovers, each at the third handover (0.3 UI late), so the figure is the start before it

proc third_fails {changes pattern} {
    set found [sweep 14 {-0.2 0.1 0.3 0.45 0.5} $changes]
    set faults [dict get [lindex [dict get $found handovers] end] faults]
    return [list [llength [dict get $found starts]] [string match $pattern $faults] [dict get $found latest]]
}
check inject_fail_low_runt [list third_fails {2 {force 0.1}} "*low pulse before 59.49 ps*"] {3 1 0.1} 1e-9
check inject_fail_high_runt [list third_fails {3 {high -90e-12}} "*injected high pulse 55.2? ps*"] {3 1 0.1} 1e-9
check inject_fail_delay_late [list third_fails {3 {delay 16e-12}} "*injected edge 16.00 ps after ref, 12.00 ps usual*"] {3 1 0.1} 1e-9
check inject_fail_delay_early [list third_fails {3 {delay 8e-12}} "*injected edge 8.00 ps after ref, 12.00 ps usual*"] {3 1 0.1} 1e-9
check inject_pass_delay_near {dict get [sweep 14 {-0.2 0.1 0.3 0.45 0.5} {3 {delay 14.5e-12}}] latest} 0.45 1e-9
check inject_fail_last_lost [list third_fails {2 {drop 1}} "*13 ring cycles in the reference cycle before*"] {3 1 0.1} 1e-9
check inject_fail_stall [list third_fails {3 {stall 1.4e-9}} "*9 ring cycles from the injected edge to the next reference edge*"] {3 1 0.1} 1e-9
check inject_fail_lost_edge [list third_fails {3 {skip 5}} "*a ring period of 586.9? ps after it, 293.4? ps usual*"] {3 1 0.1} 1e-9
check inject_fail_extra_edge [list third_fails {3 {extra 5}} "*15 ring cycles from the injected edge to the next reference edge*"] {3 1 0.1} 1e-9

# A first period 60 ps long after the injected edge is no fault, and the next start grows by as much
set stretched [sweep 14 {-0.2 0.1 0.3 0.45 0.5} {1 {stall 60e-12}}]
check inject_pass_first_period {dict get $stretched starts} [list -0.2 [expr {0.1 + 60e-12 / $ui14}] 0.3 0.45] 1e-9
check inject_pass_first_period_latest {dict get $stretched latest} 0.45 1e-9
check inject_fail_no_edge [list third_fails {3 {delay 200e-12}} "*no mux_p rise after ref*"] {3 1 0.1} 1e-9

# The last rise lost in the cycle after a handover belongs to the next one, whose start took it
check inject_tail_lost {lmap found [dict get [sweep 14 {-0.2 0.1 0.3 0.45 0.5} {4 {drop 1}}] handovers] { dict get $found faults }} {{} {} {} {}}

# Missing or garbled input
check_error inject_sweep_no_early {
    lassign [run_edges 14 {-0.2 0.1 0.3}] ref rises falls
    inject::sweep $ref [lrange $rises 1 end] [lrange $falls 1 end] 14 $ui14 5.9e-9
} "*no injected edge at the first two reference edges*"
check_error inject_sweep_garbled {
    lassign [run_edges 14 {-0.2 0.1 0.3}] ref rises falls
    inject::sweep $ref [lreplace $rises 5 5 x] $falls 14 $ui14 5.9e-9
} "*not a finite number*"
check_error inject_sweep_swapped {
    lassign [run_edges 14 {-0.2 0.1 0.3}] ref rises falls
    inject::sweep $ref $falls $rises 14 $ui14 5.9e-9
} "*no injected edge at the first two reference edges*"
check_error inject_sweep_no_falls {
    lassign [run_edges 14 {-0.2 0.1 0.3}] ref rises falls
    inject::sweep $ref $rises {} 14 $ui14 5.9e-9
} "*first injected high pulse does not end*"
check_error inject_sweep_no_ref {
    lassign [run_edges 14 {-0.2 0.1 0.3}] ref rises falls
    inject::sweep {} $rises $falls 14 $ui14 5.9e-9
} "*needs at least 2 window starts*"
check_error inject_earliest_failed {sweep 14 {-0.2 0.1 0.3} {1 {high -90e-12}}} "*earliest start, -0.2* UI, failed*"
