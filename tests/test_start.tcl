# Unit tests of the start bench's timing, its free ring's start and the bias current of a core run

set here [file dirname [info script]]
source [file join $here .. scripts start.tcl]

# Timing: inj_en 100 ps after the first reference cycle's falling edge, release two cycles later

check times_known {dict values [start::times 4e-9 32]} {4.1e-9 12.1e-9 3 138.5e-9} 1e-20
check times_period {dict values [start::times 8e-9 20]} {6.1e-9 22.1e-9 3 178.5e-9} 1e-20
check times_first_compare_after_release {
    set times [start::times 4e-9 32]
    expr {$core::first + [dict get $times first_compare] * 4e-9 > [dict get $times release]
        && $core::first + ([dict get $times first_compare] - 1) * 4e-9 < [dict get $times release]}
} 1
check_error times_garbled {start::times abc 32} "*not a reference period*"
check_error times_compares {start::times 4e-9 0} "*not a compare count*"

# Steps: ff at 2 ps alone, any other corner from 4 ps down

check steps_ff {start::steps ff} {2e-12} 1e-18
check steps_tt {start::steps tt} {4e-12 3e-12 2e-12} 1e-18
check steps_unknown {start::steps unknown} {2e-12} 1e-18
check compares_window {expr {$start::compares > $start::window}} 1

# Free ring: periods of 250 ps against 4 ns / 14, so 14 periods end 1.75 output periods early

set tout [expr {4e-9 / 14}]
set fast {1e-9 1.25e-9 1.5e-9 1.75e-9 2e-9}
check free_fast {start::free_start $fast 0 3e-9 14 $tout} 1.75 1e-9
check free_double_n {start::free_start $fast 0 3e-9 28 $tout} 3.5 1e-9
check free_slow {start::free_start {1e-9 1.3e-9 1.6e-9 1.9e-9} 0 3e-9 14 $tout} [expr {14 * ($tout - 0.3e-9) / $tout}] 1e-9
check free_slow_sign {expr {[start::free_start {1e-9 1.3e-9 1.6e-9 1.9e-9} 0 3e-9 14 $tout] < 0}} 1
check free_window {start::free_start [concat 0.1e-9 $fast 2.1e-9] 0.5e-9 2.05e-9 14 $tout} 1.75 1e-9
check_error free_few {start::free_start $fast 1.6e-9 3e-9 14 $tout} "*2 ring rises*"
check_error free_garbled {start::free_start {1e-9 x 2e-9} 0 3e-9 14 $tout} "*not a finite number*"
check_error free_n {start::free_start $fast 0 3e-9 zero $tout} "*positive integer*"
check_error free_period {start::free_start $fast 0 3e-9 14 0} "*not positive*"

# Bias current: drain currents of the PMOS units read negative and add up

set table [dict create time {0 1 2} a {-1e-6 -2e-6 -3e-6} b {-4e-6 -4e-6 -5e-6}]
check bias_sum {core::bias_current $table {a b}} {5e-6 6e-6 8e-6} 1e-18
check bias_order {core::bias_current $table {b a}} {5e-6 6e-6 8e-6} 1e-18
check bias_single {core::bias_current $table {a}} {1e-6 2e-6 3e-6} 1e-18
check_error bias_missing {core::bias_current $table {a c}} "*no column c*"
check_error bias_none {core::bias_current $table {}} "*no output units*"
