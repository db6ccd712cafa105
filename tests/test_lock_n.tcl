# Unit tests of the lock_n bench's start, its settling length, and the lock run's readings in core.tcl

set here [file dirname [info script]]
source [file join $here .. scripts lock_n.tcl]

# Start of the transistor run: fast at N = 14, slow at N = 18

check start_n14 {lock_n::core_start 14} 0.05 1e-12
check start_n16 {lock_n::core_start 16} 0.05 1e-12
check start_n18 {lock_n::core_start 18} -0.05 1e-12
check start_model_signs {dict get $lock_n::model_starts fast} 0.25 1e-12
check start_model_slow {dict get $lock_n::model_starts slow} -0.25 1e-12
check_error start_garbled {lock_n::core_start abc} "*integer of at least 2*"
check_error start_missing {lock_n::core_start {}} "*integer of at least 2*"

# Settling length: the first k with |A| r^k at most the limit, then the window

set r [expr {exp(-1.0 / 4.0)}]
check settle_known {lock_n::settle_compares [list 2e-12 -60e-12 $r] 0.3e-12 16} [expr {int(ceil(4.0 * log(200.0))) + 16}]
check settle_known_value {lock_n::settle_compares [list 2e-12 -60e-12 $r] 0.3e-12 16} 38
check settle_sign {lock_n::settle_compares [list -2e-12 60e-12 $r] 0.3e-12 16} 38
check settle_slower {lock_n::settle_compares [list 0 60e-12 [expr {exp(-1.0 / 5.0)}]] 0.3e-12 16} [expr {int(ceil(5.0 * log(200.0))) + 16}]
check settle_left {
    set k [expr {[lock_n::settle_compares [list 0 60e-12 0.8] 0.3e-12 16] - 16}]
    list [expr {60e-12 * 0.8 ** $k <= 0.3e-12}] [expr {60e-12 * 0.8 ** ($k - 1) > 0.3e-12}]
} {1 1}
check settle_already {lock_n::settle_compares {0 0.2e-12 0.8} 0.3e-12 16} 16
check_error settle_growing {lock_n::settle_compares {0 60e-12 1.05} 0.3e-12 16} "*does not decay*"
check_error settle_short {lock_n::settle_compares {60e-12 0.8} 0.3e-12 16} "*at least 3*"
check_error settle_garbled {lock_n::settle_compares {0 abc 0.8} 0.3e-12 16} "*\"abc\"*"
check_error settle_limit {lock_n::settle_compares {0 60e-12 0.8} 0 16} "*not positive*"
check_error settle_window {lock_n::settle_compares {0 60e-12 0.8} 0.3e-12 x} "*not a compare count*"

# Lock run readings on made-up edges: reference rises every 4 ns from 2 ns, the ring at N = 14 with
# 14 output rises a cycle, each mux rise 10 ps after its reference edge (the injected one) and each
# clk_out rise 20 ps after a mux rise. The fb rise near each compare is off by the errors given, and
# one more follows the last.
proc lock_edges {n cycles errors {skip ""}} {
    set tref 4e-9
    set ref {}
    set fb {}
    set mux {}
    set out {}
    for {set cycle 0} {$cycle <= $cycles} {incr cycle} {
        set edge [expr {2e-9 + $cycle * $tref}]
        lappend ref $edge
        if {$cycle > 0} { lappend fb [expr {$edge + [lindex $errors $cycle-1]}] }
        if {$cycle == $cycles} {
            lappend fb [expr {$edge + $tref / $n}]
            lappend mux [expr {$edge + 10e-12}]
            lappend out [expr {$edge + 30e-12}]
            break
        }
        for {set index 0} {$index < $n} {incr index} {
            if {$cycle == 3 && $index == 5 && $skip eq "period"} continue
            set time [expr {$edge + 10e-12 + $index * $tref / $n}]
            lappend mux $time
            lappend out [expr {$time + 20e-12}]
        }
    }
    return [dict create ref $ref fb $fb mux $mux out $out out_falls {}]
}
set errors {-14e-12 -11e-12 -9e-12 -7e-12 -5e-12}
set edges [lock_edges 14 5 $errors]
check lock_errors_known {core::lock_errors $edges 5} $errors 1e-21
check lock_injected {core::injected_after $edges [lrange [dict get $edges ref] 0 1]} {2.03e-9 6.03e-9} 1e-21
check lock_count_exact {core::count_error $edges [dict get $edges ref] 14} 0
check lock_count_other_n {core::count_error $edges [dict get $edges ref] 16} 2
check lock_count_skipped {core::count_error [lock_edges 14 5 $errors period] [dict get $edges ref] 14} 1
check lock_correction {measure::correction_pct [core::lock_errors $edges 5]} [expr {100.0 * (1 - 5.0 / 14.0)}] 1e-9
check_error lock_errors_short {core::lock_errors $edges 6} "*exit 1 called*"
check_error lock_injected_missing {core::injected_after $edges [list [expr {[lindex [dict get $edges ref] end] + 1e-9}]]} "*exit 1 called*"
check_error lock_count_missing {core::count_error [dict set edges out [lrange [dict get $edges out] 0 end-1]] [dict get $edges ref] 14} "*exit 1 called*"

# Trap steps of the transistor run, ending at the loop bench's 2 ps

check steps_tt {lock_n::core_steps tt} {4e-12 3e-12 2e-12} 1e-18
check steps_ff {lock_n::core_steps ff} {2.5e-12 2e-12} 1e-18
check steps_unknown {lock_n::core_steps nokit} {2e-12} 1e-18
check step_text_loop {core::step_text 2e-12} 2p
check step_text_long {core::step_text 4e-12} 4p
check step_text_fraction {core::step_text 2.5e-12} 2.5p
check_error step_text_zero {core::step_text 0} "*not a time step*"
check_error step_text_garbled {core::step_text 4ps} "*not a time step*"

# The loop bench's lock run keeps its 2 ps step

check lock_run_default_step {info default core::lock_run step step; set step} 2e-12 1e-18
check lock_body_loop {lindex [split [core::lock_body lock {v(a) v(b)} 4.25e-8 2e-12] \n] 4} "tran 2p 4.25e-8 0 2p"
check lock_body_long {lindex [split [core::lock_body lock {v(a) v(b)} 4.25e-8 4e-12] \n] 4} "tran 4p 4.25e-8 0 4p"

# Start on a tuning curve scaled to the ring at the run's step: a straight curve of 5 GHz/V, met
# at 0.35 V for 3.5 GHz. A ring 0.4% slow there asks the curve for 3.5 / 0.996 GHz, 2.81 mV higher;
# one 0.4% fast for 2.79 mV lower.

set curve {0.25 3.0e9 0.35 3.5e9 0.45 4.0e9}
check scaled_slow {core::scaled_crossing $curve 3.5e9 [expr {3.5e9 * 0.996}]} [expr {0.35 + (3.5e9 / 0.996 - 3.5e9) / 5e9}] 1e-9
check scaled_slow_value {core::scaled_crossing $curve 3.5e9 [expr {3.5e9 * 0.996}]} 0.352811 1e-6
check scaled_fast {core::scaled_crossing $curve 3.5e9 [expr {3.5e9 * 1.004}]} 0.347211 1e-6
check scaled_same {core::scaled_crossing $curve 3.5e9 3.5e9} 0.35 1e-12
check scaled_outside {core::scaled_crossing $curve 3.99e9 3.9e9} {}
check_error scaled_missing {core::scaled_crossing $curve 3.5e9 {}} "*not a frequency*"
check_error scaled_garbled {core::scaled_crossing $curve 3.5e9 abc} "*\"abc\"*"
check_error scaled_zero {core::scaled_crossing $curve 3.5e9 0} "*not a frequency*"
check_error scaled_goal {core::scaled_crossing $curve -3.5e9 3.5e9} "*not a frequency*"

# Start asked of the curve: 3.4 ps of early arrival folded in, 0.0119 UI at N = 14 and 0.0153 at 18

check curve_start_fast {lock_n::curve_start 0.05 [expr {4e-9 / 14}]} [expr {0.05 - 3.4e-12 * 14 / 4e-9}] 1e-12
check curve_start_fast_value {lock_n::curve_start 0.05 [expr {4e-9 / 14}]} 0.0381 1e-12
check curve_start_slow_value {lock_n::curve_start -0.05 [expr {4e-9 / 18}]} -0.0653 1e-12
check_error curve_start_garbled {lock_n::curve_start abc 2e-10} "*\"abc\"*"
check_error curve_start_missing {lock_n::curve_start 0.05 {}} "*not a number*"
check_error curve_start_period {lock_n::curve_start 0.05 0} "*not positive*"
