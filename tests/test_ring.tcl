# Unit tests of the ring measurements and the logic's band search

source [file join [file dirname [info script]] .. scripts sim.tcl]
source [file join [file dirname [info script]] .. scripts ring.tcl]
set cases [file join [file dirname [info script]] cases]

# sim::fail exits, which would end the test run
proc sim::fail {message} { error "bench failed: $message" }

# Threshold

check threshold_18 {ring::threshold 18 250e6} 4.5625e9 1
check threshold_14 {ring::threshold 14 250e6} 3.5625e9 1
check_error threshold_zero {ring::threshold 0 250e6} "*positive integer*"
check_error threshold_garbled {ring::threshold 1x 250e6} "*positive integer*"

# Run length

check window_4ghz {ring::window 4e9} 0.89e-9 1e-21
check window_2ghz {ring::window 2e9} 1.64e-9 1e-21
check_error window_zero {ring::window 0} "*positive frequency*"
check_error window_garbled {ring::window fast} "*positive frequency*"

# Frequency from rises

check rate_second_period {ring::rate {130e-12 350e-12 550e-12 750e-12}} 5e9 1e-3
check rate_three {ring::rate {130e-12 330e-12 580e-12}} 4e9 1e-3
check rate_start_left_out {ring::rate {3e-12 130e-12 350e-12 550e-12}} 5e9 1e-3
check rate_two {ring::rate {130e-12 330e-12}} {}
check rate_two_after_release {ring::rate {3e-12 130e-12 330e-12}} {}
check rate_none {ring::rate {}} {}
check_error rate_backwards {ring::rate {130e-12 330e-12 230e-12}} "*go backwards*"
check_error rate_garbled {ring::rate {130e-12 x 330e-12}} "*not a finite number*"
check_error rate_coincide {ring::rate {130e-12 330e-12 330e-12}} "*coincide*"

proc table_rate {path} {
    set table [measure::read_table $path]
    ring::rate [measure::crossings [dict get $table time] [dict get $table v(ring_p)] 0.35 rise]
}
check rate_table {table_rate [file join $cases ring_wave.txt]} 5e9 1e-3
check rate_table_short {table_rate [file join $cases ring_slow.txt]} {}
check_error rate_table_missing {table_rate [file join $cases ring_none.txt]} "*no such file*"

# Search on a made-up ring: 6.0 GHz at band 0, 0.1 GHz slower for each code. Results are
# flattened, with -1 for a visit read as too slow, to compare within a tolerance.
proc flat {result} { lmap value [concat {*}$result] { expr {$value eq "" ? -1 : $value} } }
proc line_ring {band floor} {
    lappend ::floors $floor
    return [expr {6.0e9 - $band * 0.1e9}]
}
set ::floors {}
check walk_18 {flat [ring::walk line_ring 18 250e6]} {14 16 4.4e9 8 5.2e9 12 4.8e9 14 4.6e9 15 4.5e9} 1
check walk_18_floors {set ::floors} {4.5625e9 4.5625e9 4.5625e9 4.5625e9 4.5625e9} 1
check walk_14 {flat [ring::walk line_ring 14 250e6]} {24 16 4.4e9 24 3.6e9 28 3.2e9 26 3.4e9 25 3.5e9} 1
check walk_18_first {flat [ring::walk line_ring 18 250e6 0]} {8 16 4.4e9 8 5.2e9} 1
check walk_14_first {flat [ring::walk line_ring 14 250e6 0]} {16 16 4.4e9} 1

# A trial read as too slow is not kept
proc floor_ring {band floor} {
    set frequency [expr {6.0e9 - $band * 0.1e9}]
    if {$frequency < $floor} { return "" }
    return $frequency
}
check walk_slow_trials {flat [ring::walk floor_ring 18 250e6]} {14 16 -1 8 5.2e9 12 4.8e9 14 4.6e9 15 -1} 1

# No band fast enough: band 0 gets the confirming count, asked in full
proc dull_ring {band floor} {
    lappend ::floors $floor
    if {$floor > 0} { return "" }
    return 4.0e9
}
set ::floors {}
check walk_none_kept {flat [ring::walk dull_ring 18 250e6]} {0 16 -1 8 -1 4 -1 2 -1 1 -1 0 4.0e9} 1
check walk_none_floors {lindex $::floors end} 0
proc garbled_ring {band floor} { return fast }
check_error walk_garbled {ring::walk garbled_ring 18 250e6} "*band 16 gave \"fast\"*"
proc silent_ring {band floor} { return "" }
check_error walk_confirm_missing {ring::walk silent_ring 18 250e6} "*band 0 gave \"\" for its confirming count*"

# Fastest visit, in both orders

check fastest_first {ring::fastest {8 5.2e9 12 4.8e9}} {8 5.2e9} 1
check fastest_last {ring::fastest {12 4.8e9 8 5.2e9}} {8 5.2e9} 1
check fastest_slow_skipped {ring::fastest {16 {} 8 5.2e9}} {8 5.2e9} 1
check fastest_walk {ring::fastest [lindex [ring::walk line_ring 18 250e6] 1]} {8 5.2e9} 1
check_error fastest_empty {ring::fastest {}} "*no visit*"
check_error fastest_all_slow {ring::fastest {16 {} 8 {}}} "*no visit*"
check_error fastest_odd {ring::fastest {16 4e9 8}} "*pairs*"
check_error fastest_band {ring::fastest {40 4e9}} "*not a band code*"
check_error fastest_garbled {ring::fastest {16 4e9 8 fast}} "*band 8 has \"fast\"*"

# Time step: a hundredth of the slowest period allowed for, within 1.5 to 3 ps
check step_middle {ring::step_for 4.5e9} [expr {0.01 / 4.5e9}] 1e-18
check step_slow_clamped {ring::step_for 2.1e9} 3e-12 1e-18
check step_fast_clamped {ring::step_for 9e9} 1.5e-12 1e-18

# Trials and retries, with the simulator replaced by canned rises

proc ring::rises {band vctrl n floor {variation {}}} {
    lappend ::stops [ring::window $floor]
    return [lindex $::canned [expr {[llength $::stops] - 1}]]
}
set ::stops {}
set ::canned [list {130e-12 350e-12 550e-12}]
check probe_measured {ring::probe 0.35 18 8 4.5625e9} 5e9 1e-3
check probe_window {set ::stops} [ring::window [expr {0.95 * 4.5625e9}]] 1e-21

set ::stops {}
set ::canned [list {3e-12 130e-12 450e-12}]
check probe_slow {ring::probe 0.35 18 16 4.5625e9} {}

set ::stops {}
set ::canned [list {3e-12 130e-12} {130e-12 330e-12 530e-12}]
check probe_stopped_rerun {ring::probe 0.35 18 16 4.5625e9} 5e9 1e-3
check probe_stopped_window {lindex $::stops 1} [ring::window 2.1e9] 1e-21

set ::stops {}
set ::canned [list {130e-12 330e-12 530e-12}]
check probe_confirm {ring::probe 0.35 18 0 0} 5e9 1e-3
check probe_confirm_window {set ::stops} [ring::window 2.1e9] 1e-21

set ::stops {}
set ::canned [list {130e-12} {130e-12 430e-12} {130e-12 630e-12 1130e-12}]
check frequency_doubles {ring::frequency 31 0.35 18} 2e9 1e-3
check frequency_windows {set ::stops} [list [ring::window 2.1e9] [ring::window 1.05e9] [ring::window 0.525e9]] 1e-21

set ::stops {}
set ::canned [list {} {} {} {}]
check_error frequency_dead {ring::frequency 31 0.35 18} "*fewer than three rises*"

# The full search asks every visit in full
proc ring::frequency {band vctrl {n 16} {floor 2.1e9}} { return [expr {6.0e9 - $band * 0.1e9}] }
check search_18 {flat [ring::search 18 0.35]} {14 16 4.4e9 8 5.2e9 12 4.8e9 14 4.6e9 15 4.5e9} 1
