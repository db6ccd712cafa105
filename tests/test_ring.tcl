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

# A run that stalls on a too small step: sim::run reports it only when asked, and the ring
# is run once more at the smallest step

set scratch [file join [file dirname [file normalize [info script]]] .. build unit_stall]
file mkdir $scratch
set fake [file join $scratch ngspice]
set handle [open $fake w]
puts $handle {#!/bin/sh
while [ $# -gt 1 ]; do [ "$1" = "-o" ] && log=$2; shift; done
printf 'doAnalyses: TRAN:  Timestep too small; time = 1.1e-09\ntran simulation(s) aborted\nsim_end_marker\n' > "$log"}
close $handle
file attributes $fake -permissions 0755
set path_saved $env(PATH)
set env(PATH) "$scratch:$env(PATH)"
set sim::folder $scratch
check run_stall_reported {sim::run stall {* deck} report} stalled
check_error run_stall_fails {sim::run stall {* deck}} "*bench failed*aborted*"
set env(PATH) $path_saved

rename sim::run run_saved
set ::decks {}
proc sim::run {name deck {stall fail}} {
    lappend ::decks $name [lindex [regexp -inline {tran \S+} $deck] 0]
    if {$stall eq "report"} { return stalled }
    file copy -force [file join $::cases ring_wave.txt] [file join $sim::folder ring1.txt]
    return ok
}
set ::cases $cases
set ring::trials 0
check rises_after_stall {ring::rate [ring::rises 4 0.35 16 4e9]} 5e9 1e-3
check rises_fine_step {lrange $::decks 0 3} {ring1 {tran 2.5e-12} ring1_fine {tran 1.5e-12}}
rename sim::run {}
rename run_saved sim::run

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

# Segment gains: a ring 10% faster every 50 mV has ln(1.1) / 0.05 = 1.9062 /V in every segment,
# and a ring that doubles over one segment has ln(2) / 0.05 = 13.863 /V there

set levels {0.25 0.30 0.35 0.40 0.45}
check kappas_even {ring::segment_kappas $levels {4.0e9 4.4e9 4.84e9 5.324e9 5.8564e9}} [lrepeat 4 1.90620] 1e-4
check kappas_double {ring::segment_kappas {0.25 0.30 0.35} {2.0e9 4.0e9 4.2e9}} {13.86294 0.97580} 1e-4
check kappas_uneven_levels {ring::segment_kappas {0.25 0.35 0.45} {4.0e9 4.4e9 4.84e9}} {0.95310 0.95310} 1e-4
check kappas_slowing {ring::segment_kappas {0.25 0.30} {4.4e9 4.0e9}} -1.90620 1e-4
check_error kappas_falling_levels {ring::segment_kappas {0.30 0.25} {4.0e9 4.4e9}} "*must rise*"
check_error kappas_one_level {ring::segment_kappas {0.25} {4.0e9}} "*1 levels and 1 frequencies*"
check_error kappas_missing {ring::segment_kappas $levels {4.0e9 4.4e9 4.84e9 5.324e9}} "*5 levels and 4 frequencies*"
check_error kappas_garbled {ring::segment_kappas $levels {4.0e9 4.4e9 fast 5.324e9 5.8564e9}} "*\"fast\" is not a frequency*"
check_error kappas_empty_frequency {ring::segment_kappas {0.25 0.30} {4.0e9 {}}} "*\"\" is not a frequency*"
check_error kappas_zero {ring::segment_kappas {0.25 0.30} {0 4.0e9}} "*\"0\" is not a frequency*"
check_error kappas_nan {ring::segment_kappas {0.25 0.30} {4.0e9 nan}} "*\"nan\" is not a frequency*"
check_error kappas_garbled_level {ring::segment_kappas {0.25 x} {4.0e9 4.4e9}} "*\"x\" is not a vctrl level*"

# Spread: 2.0 /V over 1.0 /V is 2, with the largest and smallest in either band and either order

check spread_flat {ring::kappa_spread {4 {1.2 1.2 1.2 1.2} 9 {1.2 1.2}}} {1.0 4 0 4 0} 1e-9
check spread_high_first {ring::kappa_spread {4 {2.0 1.5 1.2} 9 {1.1 1.0 1.3}}} {2.0 4 0 9 1} 1e-9
check spread_high_last {ring::kappa_spread {9 {1.1 1.0 1.3} 4 {1.2 1.5 2.0}}} {2.0 4 2 9 1} 1e-9
check spread_low_first_band {ring::kappa_spread {2 {1.0 1.5} 3 {1.5 2.0}}} {2.0 3 1 2 0} 1e-9
check spread_low_last_band {ring::kappa_spread {3 {2.0 1.5} 2 {1.5 1.0}}} {2.0 3 0 2 1} 1e-9
check spread_of_measured {
    ring::kappa_spread [dict create 5 [ring::segment_kappas {0.25 0.30 0.35} {4.0e9 4.4e9 4.62e9}]]
} {1.95346 5 0 5 1} 1e-4
check_error spread_empty {ring::kappa_spread {}} "*no bands*"
check_error spread_odd {ring::kappa_spread {4 {1.2 1.3} 9}} "*no bands*"
check_error spread_no_segments {ring::kappa_spread {4 {}}} "*band 4 has no segments*"
check_error spread_garbled {ring::kappa_spread {4 {1.2 high}}} "*band 4 has \"high\"*"
check_error spread_band {ring::kappa_spread {32 {1.2 1.3}}} "*\"32\" is not a band code*"
check_error spread_slowing {ring::kappa_spread {4 {1.2 -0.3}}} "*does not speed up*segment 1*"
check_error spread_flat_segment {ring::kappa_spread {4 {0.0 1.2}}} "*does not speed up*segment 0*"

# Gain at the lock point: the segment that holds it

check kappa_at_middle {ring::kappa_at $levels {1.0 1.1 1.2 1.3} 0.371} 1.2 1e-9
check kappa_at_bottom {ring::kappa_at $levels {1.0 1.1 1.2 1.3} 0.25} 1.0 1e-9
check kappa_at_top {ring::kappa_at $levels {1.0 1.1 1.2 1.3} 0.45} 1.3 1e-9
check_error kappa_at_outside {ring::kappa_at $levels {1.0 1.1 1.2 1.3} 0.46} "*outside 0.25 to 0.45*"
check_error kappa_at_garbled {ring::kappa_at $levels {1.0 1.1 1.2 1.3} {}} "*outside*"
check_error kappa_at_short {ring::kappa_at $levels {1.0 1.1 1.2} 0.371} "*5 levels and 3 segment gains*"
check_error kappa_at_levels {ring::kappa_at {0.25 0.40 0.35} {1.0 1.1} 0.3} "*must be rising*"

# The search reuses a band already run at the same vctrl, for every N

set ::asked {}
proc ring::frequency {band vctrl {n 16} {floor 2.1e9}} {
    lappend ::asked $band
    return [expr {6.0e9 - $band * 0.1e9}]
}
set ring::known [dict create]
ring::search 18 0.36
set first [llength $::asked]
check search_reuse_18 {flat [ring::search 18 0.36]} {14 16 4.4e9 8 5.2e9 12 4.8e9 14 4.6e9 15 4.5e9} 1
check search_reuse_none_run {expr {[llength $::asked] - $first}} 0
check search_reuse_14 {lindex [ring::search 14 0.36] 0} 24
check search_reuse_new_bands {lrange $::asked $first end} {24 28 26 25}
ring::search 14 0.37
check search_reuse_vctrl {llength $::asked} [expr {$first + 4 + 5}]
