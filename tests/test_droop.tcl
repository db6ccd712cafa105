# Unit tests of the supply step's recovery measures and the settling plan shared with the loop bench

source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] .. scripts sim.tcl]
source [file join [file dirname [info script]] .. scripts core.tcl]

# Largest error, with its sign

check worst_late_first {measure::worst_signed {31.1e-12 63.5e-12 -4e-12 2e-12}} 63.5e-12 1e-18
check worst_late_last {measure::worst_signed {2e-12 -4e-12 31.1e-12 63.5e-12}} 63.5e-12 1e-18
check worst_early_first {measure::worst_signed {-60.6e-12 29.5e-12 3e-12}} -60.6e-12 1e-18
check worst_early_last {measure::worst_signed {3e-12 29.5e-12 -60.6e-12}} -60.6e-12 1e-18
check worst_tie_first {measure::worst_signed {-5.0 5.0 1.0}} -5.0 1e-12
check worst_tie_second {measure::worst_signed {5.0 -5.0 1.0}} 5.0 1e-12
check worst_single {measure::worst_signed {-0.25}} -0.25 1e-12
check_error worst_empty {measure::worst_signed {}} "*empty*"
check_error worst_garbled {measure::worst_signed {1.0 abc 2.0}} "*abc*"
check_error worst_nan {measure::worst_signed {1.0 nan}} "*nan*"

# Compares until the error is back within the limit for good

check recovery_monotone {measure::recovery {31 20 12 8 5 3 2 1} 10 4} 3
check recovery_never_left {measure::recovery {4 -3 2 1 0.5} 10 4} 0
check recovery_excursion {measure::recovery {31 8 12 9 5 3 2 1} 10 4} 3
check recovery_on_limit {measure::recovery {20 10 -10 9 8} 10 4} 1
check recovery_early_sign {measure::recovery {-29.5 -60.6 -15 -7 -3 -1 -0.5} 10 4} 3
check recovery_too_short {measure::recovery {31 20 12 11 5 3 2} 10 4} {}
check recovery_never {measure::recovery {31 63 80 95 120} 10 4} {}
check recovery_hold_one {measure::recovery {31 20 5} 10 1} 2
check_error recovery_empty {measure::recovery {} 10 4} "*no errors*"
check_error recovery_garbled {measure::recovery {31 x 5} 10 4} "*x*"
check_error recovery_limit {measure::recovery {31 5} 0 1} "*limit must be positive*"
check_error recovery_limit_garbled {measure::recovery {31 5} abc 1} "*abc*"
check_error recovery_hold {measure::recovery {31 5} 10 0} "*hold must be*"
check_error recovery_hold_garbled {measure::recovery {31 5} 10 2.5} "*hold must be*"

# Output periods in each reference cycle

set rises {0.5 1.5 2.5 3.5 4.5 5.5 6.5 7.5 8.5 9.5}
check counts_even [list measure::cycle_counts $rises {0 2 4 6 8 10}] {2 2 2 2 2}
check counts_on_start [list measure::cycle_counts $rises {0.5 2.5 4.5}] {2 2}
check counts_before_first [list measure::cycle_counts $rises {-3 0 4}] {0 4}
check counts_stall {measure::cycle_counts {0.5 1.5 2.5 6.5 7.5 8.5 9.5 10.5} {0 4 8 12}} {3 2 3}
check_error counts_one_start [list measure::cycle_counts $rises {0}] "*at least 2 window starts*"
check_error counts_backwards [list measure::cycle_counts $rises {0 4 4}] "*not strictly rising*"
check_error counts_rises_backwards {measure::cycle_counts {1 3 2} {0 4}} "*go backwards*"
check_error counts_garbled_rises {measure::cycle_counts {1 two 3} {0 4}} "*two*"
check_error counts_garbled_starts [list measure::cycle_counts $rises {0 nan}] "*nan*"

# Cycles whose count is not N

check lost_none {measure::lost_cycles {16 16 16 16} 16} 0
check lost_stall {measure::lost_cycles {16 9 14 9 14} 16} 4
check lost_one_first {measure::lost_cycles {15 16 16} 16} 1
check lost_one_last {measure::lost_cycles {16 16 17} 16} 1
check_error lost_empty {measure::lost_cycles {} 16} "*no counts*"
check_error lost_garbled {measure::lost_cycles {16 1x6} 16} "*1x6*"
check_error lost_fraction {measure::lost_cycles {16 15.5} 16} "*15.5*"
check_error lost_n {measure::lost_cycles {16 16} 0} "*n must be*"

# Compares that bring a start error down to the settled limit, at 1.2 times the time constant

check settle_loop_start {core::settle_compares 4.7 62.5e-12 0.3e-12} 31
check settle_small_start {core::settle_compares 4.7 12.8e-12 0.3e-12} 22
check settle_slower {core::settle_compares 9.4 62.5e-12 0.3e-12} 61
check settle_under_limit {core::settle_compares 4.7 0.2e-12 0.3e-12} 0
check settle_on_limit {core::settle_compares 4.7 0.3e-12 0.3e-12} 0
check_error settle_tau {core::settle_compares 0 12e-12 0.3e-12} "*not a positive number*"
check_error settle_garbled {core::settle_compares 4.7 abc 0.3e-12} "*abc*"
check_error settle_limit {core::settle_compares 4.7 12e-12 0} "*not a positive number*"
check_error settle_missing {core::settle_compares 4.7 {} 0.3e-12} "*not a positive number*"
