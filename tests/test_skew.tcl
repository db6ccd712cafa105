# Unit tests of the reference buffer bench's figures

set here [file dirname [info script]]
source [file join $here .. scripts skew.tcl]
source [file join $here waves.tcl]

# ref rises at 0.1 and 4.1 ns and falls at 2.1 and 6.1 ns. refb falls RISE_LEADS ahead of each ref
# rise and rises FALL_LEADS ahead of each ref fall, so each skew reads as its lead.
proc buffer {rise_leads fall_leads {refb_falls_with_ref 0}} {
    set ref {}
    set refb {}
    foreach k {0 1} rise_lead $rise_leads fall_lead $fall_leads {
        set rise [expr {0.1e-9 + $k * 4e-9}]
        set fall [expr {$rise + 2e-9}]
        lappend ref [list $rise 0.7] [list $fall 0]
        if {$refb_falls_with_ref} {
            lappend refb [list [expr {$fall - $rise_lead}] 0] [list [expr {$rise - $fall_lead}] 0.7]
        } else {
            lappend refb [list [expr {$rise - $rise_lead}] 0] [list [expr {$fall - $fall_lead}] 0.7]
        }
    }
    return [waves::table [list v(ref) 0 $ref v(refb) 0.7 $refb]]
}

# Pairs from 1 ns on: the rise at 4.1 ns, then the falls at 2.1 and 6.1 ns; the rise at 0.1 ns is left out
check skew_pairs {skew::pairs [buffer {5e-12 -0.7e-12} {-2.2e-12 0.4e-12}] 0.7 1e-9 4e-9} {-0.7e-12 -2.2e-12 0.4e-12} 1e-18
check skew_pairs_late_ref {skew::pairs [buffer {0 0.7e-12} {2.2e-12 -0.4e-12}] 0.7 1e-9 4e-9} {0.7e-12 2.2e-12 -0.4e-12} 1e-18
check skew_worst_negative {measure::worst_abs [skew::pairs [buffer {0 -0.7e-12} {-2.2e-12 0.4e-12}] 0.7 1e-9 4e-9]} 2.2e-12 1e-18
check skew_worst_positive_last {measure::worst_abs [skew::pairs [buffer {0 -0.7e-12} {0.4e-12 2.2e-12}] 0.7 1e-9 4e-9]} 2.2e-12 1e-18

check_error skew_few_pairs {skew::pairs [buffer {0 0} {0 0}] 0.7 3e-9 4e-9} "*only 2 edge pairs*"
check_error skew_no_edge {skew::pairs [buffer {0 0} {0 0}] 0.7 7e-9 4e-9} "*no rise of v(ref) after 7.0 ns*"
check_error skew_same_phase {skew::pairs [buffer {0 0} {0 0} 1] 0.7 1e-9 4e-9} "*no v(refb) fall edge near the v(ref) rise edge*"
check_error skew_no_refb {skew::pairs [dict remove [buffer {0 0} {0 0}] v(refb)] 0.7 1e-9 4e-9} "*no column v(refb)*"
check_error skew_garbled {
    set table [buffer {0 0} {0 0}]
    skew::pairs [dict replace $table v(ref) [lreplace [dict get $table v(ref)] 3 3 {}]] 0.7 1e-9 4e-9
} "*not a finite number*"

# Logic clock: the full swing, short of either rail after 1 ns, and a single rise
proc clock {low high edges} {
    set points [list 0 $low]
    foreach {time level} $edges { lappend points [expr {$time - 10e-12}] [lindex $points end] [expr {$time + 10e-12}] $level }
    lappend points 6.6e-9 [lindex $points end]
    return [waves::points_table [list v(clk_ref) $points]]
}
set swing {0.12e-9 0.7 2.12e-9 0 4.12e-9 0.7 6.12e-9 0}
check skew_clock_good {skew::clock_ok [clock 0 0.7 $swing] 0.7 1e-9} 1
check skew_clock_high_short {skew::clock_ok [clock 0 0.7 [string map {0.7 0.62} $swing]] 0.7 1e-9} 0
check skew_clock_low_short {skew::clock_ok [clock 0 0.7 {0.12e-9 0.7 2.12e-9 0.08 4.12e-9 0.7 6.12e-9 0.08}] 0.7 1e-9} 0
check skew_clock_start_left_out {skew::clock_ok [clock 0.3 0.7 $swing] 0.7 1e-9} 1
check skew_clock_one_rise {skew::clock_ok [clock 0.7 0.7 {2.12e-9 0 4.12e-9 0.7 6.12e-9 0}] 0.7 1e-9} 0
check skew_clock_stuck {skew::clock_ok [clock 0 0 {}] 0.7 1e-9} 0
check_error skew_clock_missing {skew::clock_ok [buffer {0 0} {0 0}] 0.7 1e-9} "*no column v(clk_ref)*"
check_error skew_clock_too_late {skew::clock_ok [clock 0 0.7 $swing] 0.7 7e-9} "*no clk_ref samples after 7.0 ns*"
