# Unit tests of the waveform measurements

source [file join [file dirname [info script]] .. scripts measure.tcl]
set cases [file join [file dirname [info script]] cases]
set pi [expr {acos(-1.0)}]

# Table reading

set table [measure::read_table [file join $cases table_good.txt]]
check table_names {dict get $table names} {time v(ring_p) i(vdd)}
check table_time {dict get $table time} {0 1e-12 2e-12 3e-12 4e-12 5e-12} 1e-27
check table_column {dict get $table v(ring_p)} {0 0.2 0.6 0.7 0.4 0.1} 1e-15
check table_current {dict get $table i(vdd)} {-1e-4 -3e-4 -5e-4 -2e-4 -1e-4 -4e-4} 1e-19
check_error table_missing {measure::read_table [file join $cases no_such_table.txt]} "*no such file*"
check_error table_empty {measure::read_table [file join $cases table_empty.txt]} "*empty file*"
check_error table_header_only {measure::read_table [file join $cases table_header_only.txt]} "*no data rows*"
check_error table_no_header {measure::read_table [file join $cases table_no_time.txt]} "*first column must be time*"
check_error table_short_row {measure::read_table [file join $cases table_short_row.txt]} "*line 3: 2 fields, the header has 3*"
check_error table_nan {measure::read_table [file join $cases table_nan.txt]} "*\"nan\" is not a finite number*"
check_error table_inf {measure::read_table [file join $cases table_inf.txt]} "*\"-inf\" is not a finite number*"
check_error table_text {measure::read_table [file join $cases table_text.txt]} "*not a finite number*"

# Crossings

set times {0 1 2 3 4}
set values {0 0.8 0.2 1.0 0}
check crossings_rise {measure::crossings $times $values 0.5 rise} {0.625 2.375} 1e-12
check crossings_fall {measure::crossings $times $values 0.5 fall} {1.5 3.5} 1e-12
check crossings_low_level {measure::crossings $times $values 0.25 rise} {0.3125 2.0625} 1e-12
check crossings_on_sample_rise {measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 rise} {1} 1e-12
check crossings_on_sample_fall {measure::crossings {0 1 2 3 4} {0 0.5 1 0.5 0} 0.5 fall} {3} 1e-12
check crossings_table {
    measure::crossings [dict get $table time] [dict get $table v(ring_p)] 0.35 fall
} {4.1666666666666667e-12} 1e-24
check_error crossings_lengths {measure::crossings {0 1 2} {0 1} 0.5 rise} "*3 times but 2 values*"
check_error crossings_one_sample {measure::crossings {0} {0} 0.5 rise} "*at least 2 samples*"
check_error crossings_direction {measure::crossings $times $values 0.5 up} "*must be rise or fall*"
check_error crossings_backwards {measure::crossings {0 2 1} {0 1 0} 0.5 rise} "*go backwards*"
check_error crossings_garbled {measure::crossings {0 1 2} {abc abc 0} 0.5 rise} "*values hold \"abc\"*"
check_error crossings_garbled_time {measure::crossings {0 x 2} {0 1 0} 0.5 rise} "*times hold \"x\"*"

# Nearest edge

check nearest_before_middle {measure::nearest {1 2 4} 2.9} 2
check nearest_after_middle {measure::nearest {1 2 4} 3.1} 4
check nearest_tie {measure::nearest {1 2 4} 3} 2
check nearest_below {measure::nearest {1 2 4} -5} 1
check nearest_above {measure::nearest {1 2 4} 10} 4
check_error nearest_empty {measure::nearest {} 1} "*no edges*"
check_error nearest_garbled {measure::nearest {1 abc 4} 3} "*abc*"

# Injection errors

# Ring at 250 ps with the fb edges near 4.5 ns and 8.5 ns moved by the given offsets
proc ring_edges {first_offset second_offset} {
    set edges {}
    for {set i 0} {$i <= 44} {incr i} {
        set time [expr {1.0e-9 + $i * 250e-12}]
        if {$i == 14} {
            set time [expr {4.5e-9 + $first_offset}]
        } elseif {$i == 30} {
            set time [expr {8.5e-9 + $second_offset}]
        }
        lappend edges $time
    }
    return $edges
}
set ref_rises {0.5e-9 4.5e-9 8.5e-9 12.5e-9}
check injection_late_early {measure::injection_errors [ring_edges 5e-12 -7e-12] $ref_rises} {5e-12 -7e-12} 1e-21
check injection_early_late {measure::injection_errors [ring_edges -7e-12 5e-12] $ref_rises} {-7e-12 5e-12} 1e-21
check injection_worst_late_early {measure::worst_abs [measure::injection_errors [ring_edges 5e-12 -7e-12] $ref_rises]} 7e-12 1e-21
check injection_worst_early_late {measure::worst_abs [measure::injection_errors [ring_edges -7e-12 5e-12] $ref_rises]} 7e-12 1e-21
check injection_none {measure::injection_errors {} $ref_rises} {}

# Delay to the next edge: ref_in rises every 4 ns, ref 80 ps after them, then 300 ps after the third
set in_rises {2e-9 6e-9 10e-9 14e-9}
set ref_edges {2.08e-9 6.08e-9 10.3e-9 14.08e-9}
check delays_known {measure::delays_after $in_rises $ref_edges} {80e-12 80e-12 300e-12 80e-12} 1e-21
check delays_worst_shift {measure::worst_signed [lmap delay [measure::delays_after $in_rises $ref_edges] { expr {$delay - 80e-12} }]} 220e-12 1e-21
check delays_half_rate {measure::delays_after {2e-9 6e-9} {2.16e-9 6.16e-9}} {160e-12 160e-12} 1e-21
check delays_same_time {measure::delays_after {1e-9} {1e-9 2e-9}} {0} 1e-21
check delays_not_before {measure::delays_after {2e-9} {1.9e-9 2.05e-9}} {50e-12} 1e-21
check_error delays_no_end {measure::delays_after $in_rises {2.08e-9 6.08e-9 10.3e-9}} "*no end edge after*"
check_error delays_empty {measure::delays_after {} $ref_edges} "*no edges to start from*"
check_error delays_garbled {measure::delays_after {2e-9 x} $ref_edges} "*not a finite number*"
check_error delays_backwards {measure::delays_after $in_rises {2.08e-9 1e-9}} "*go backwards*"
check_error injection_none_worst {measure::worst_abs [measure::injection_errors {} $ref_rises]} "*empty list*"

# Worst magnitude

check worst_negative_last {measure::worst_abs {5e-12 -7e-12}} 7e-12 1e-24
check worst_negative_first {measure::worst_abs {-7e-12 5e-12}} 7e-12 1e-24
check worst_positive_last {measure::worst_abs {-5e-12 7e-12}} 7e-12 1e-24
check worst_positive_first {measure::worst_abs {7e-12 -5e-12}} 7e-12 1e-24
check_error worst_empty {measure::worst_abs {}} "*empty list*"
check_error worst_garbled {measure::worst_abs {5e-12 abc}} "*abc*"

# Static phase error

# Rises of an injected ring: period_of index cycle gives the period that ends on rise index
# of the cycle, where index 0 is the injected one. Returns the rises and the injected times.
proc injected_wave {n cycles period_of} {
    set time 1.0e-9
    set rises [list $time]
    set injected [list $time]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        for {set index 1} {$index <= $n} {incr index} {
            set time [expr {$time + [{*}$period_of [expr {$index % $n}] $cycle]}]
            lappend rises $time
        }
        lappend injected $time
    }
    return [list $rises $injected]
}
proc late_by {delta index cycle} {
    expr {$index == 0 ? 250e-12 + $delta : 250e-12}
}
proc chirped {index cycle} {
    expr {$index == 0 ? 253e-12 : 250e-12 + ($index - 1) * 0.1e-12}
}
proc alternating {index cycle} {
    expr {$index == 0 ? 250e-12 + ($cycle % 2 ? -2e-12 : 4e-12) : 250e-12}
}

lassign [injected_wave 16 5 {late_by 3e-12}] rises injected
check spe_late {measure::spe $rises $injected} 3e-12 1e-18
check spe_periods {measure::periods_per_cycle $rises $injected} {16 16 16 16 16}
check spe_signed_late {measure::spe_signed $rises $injected} 3e-12 1e-18
lassign [injected_wave 16 5 {late_by -3e-12}] rises injected
check spe_early {measure::spe $rises $injected} 3e-12 1e-18
check spe_signed_early {measure::spe_signed $rises $injected} -3e-12 1e-18

# The other periods of a cycle average 250 ps + 0.1 ps * (N - 2) / 2
lassign [injected_wave 14 4 chirped] rises injected
check spe_chirped {measure::spe $rises $injected} [expr {3e-12 - 0.1e-12 * 12 / 2.0}] 1e-18
lassign [injected_wave 18 4 alternating] rises injected
check spe_alternating {measure::spe $rises $injected} 1e-12 1e-18

lassign [injected_wave 16 3 {late_by 3e-12}] rises injected
check_error spe_not_found {measure::spe $rises [lreplace $injected 1 1 [expr {[lindex $injected 1] + 1e-13}]]} "*not among the output rises*"
check_error spe_one_edge {measure::spe $rises [lrange $injected 0 0]} "*at least 2 injected edges*"
set skipped [lreplace $rises 20 20]
check spe_count_list {measure::periods_per_cycle $skipped $injected} {16 15 16}
check_error spe_count_changes {measure::spe $skipped $injected} "*changed from 16 to 15*"
check_error spe_garbled {measure::spe [lreplace $rises 3 3 abc] $injected} "*abc*"

# Count error: the largest |count - N| over the cycles, whichever side and wherever it lies

check count_exact {measure::count_error {14 14 14 14} 14} 0
check count_from_wave {measure::count_error [measure::periods_per_cycle $skipped $injected] 16} 1
check count_short_first {measure::count_error {16 15 17 18} 16} 2
check count_short_last {measure::count_error {18 17 15 16} 16} 2
check count_low_first {measure::count_error {13 17 18} 18} 5
check count_low_last {measure::count_error {18 17 13} 18} 5
check count_one {measure::count_error {19} 18} 1
check_error count_none {measure::count_error {} 14} "*no counts*"
check_error count_garbled {measure::count_error {14 abc 14} 14} "*\"abc\" is not a whole number*"
check_error count_fraction {measure::count_error {14 13.5} 14} "*\"13.5\" is not a whole number*"
check_error count_negative {measure::count_error {14 -2} 14} "*\"-2\" is not a whole number*"
check_error count_bad_n {measure::count_error {14 14} 0} "*positive integer*"
check_error count_missing_n {measure::count_error {14 14} {}} "*positive integer*"

# Correction: 100 (1 - e_last / e_first), signed

check correction_fast_shrinks {measure::correction_pct {-20e-12 -12e-12 -8e-12 -5e-12}} 75.0 1e-9
check correction_slow_shrinks {measure::correction_pct {16e-12 9e-12 4e-12}} 75.0 1e-9
check correction_to_zero {measure::correction_pct {-20e-12 -3e-12 0.0}} 100.0 1e-9
check correction_past_zero {measure::correction_pct {-20e-12 -2e-12 5e-12}} 125.0 1e-9
check correction_only_ends {measure::correction_pct {10e-12 50e-12 -40e-12 4e-12}} 60.0 1e-9
check correction_none {measure::correction_pct {10e-12 7e-12 10e-12}} 0.0 1e-9
check correction_grows_late {measure::correction_pct {10e-12 12e-12 15e-12}} -50.0 1e-9
check correction_grows_early {measure::correction_pct {-10e-12 -12e-12 -15e-12}} -50.0 1e-9
check correction_past_zero_larger {measure::correction_pct {-10e-12 -5e-12 15e-12}} 250.0 1e-9
check_error correction_first_zero {measure::correction_pct {0.0 -3e-12 -1e-12}} "*first error is zero*"
check_error correction_one {measure::correction_pct {-20e-12}} "*at least 2 errors, got 1*"
check_error correction_empty {measure::correction_pct {}} "*at least 2 errors, got 0*"
check_error correction_garbled {measure::correction_pct {-20e-12 abc -5e-12}} "*\"abc\"*"
check_error correction_nan {measure::correction_pct {-20e-12 -5e-12 nan}} "*\"nan\"*"
check_error correction_missing_last {measure::correction_pct {-20e-12 {}}} "*not a finite number*"

# Settling

check mean_signed {measure::mean {-3e-12 1e-12 5e-12 -7e-12}} -1e-12 1e-24
check_error mean_empty {measure::mean {}} "*empty list*"
check_error mean_garbled_list {measure::mean {1e-12 abc}} "*abc*"

# Errors c + a exp(-k / tau) per compare, then settled at c
proc decaying {first c tau count} {
    set errors {}
    for {set k 0} {$k < $count} {incr k} {
        lappend errors [expr {$c + ($first - $c) * exp(-$k / $tau)}]
    }
    return $errors
}
# The settled mean still holds a trace of the decay, which pulls the fit by a few tenths of a percent
check tau_late_start {measure::settling_tau [decaying 60e-12 -2e-12 5.7 60] 16 1e-12} 5.7 0.03
check tau_early_start {measure::settling_tau [decaying -60e-12 2e-12 5.7 60] 16 1e-12} 5.7 0.03
check tau_fast {measure::settling_tau [decaying 60e-12 0 2.85 40] 16 1e-12} 2.85 0.015
check tau_slow {measure::settling_tau [decaying -60e-12 3e-12 11.4 120] 16 1e-12} 11.4 0.06

# Small ripple on the settled part moves c, not the fit
set rippled [decaying 60e-12 -2e-12 5.7 60]
for {set k 44} {$k < 60} {incr k} { lset rippled $k [expr {[lindex $rippled $k] + ($k % 2 ? 0.2e-12 : -0.2e-12)}] }
check tau_ripple {measure::settling_tau $rippled 16 1e-12} 5.7 0.05

check_error tau_growing {measure::settling_tau [concat [lreverse [decaying 60e-12 0 5.7 20]] [lrepeat 16 0.0]] 16 1e-12} "*do not decay*"
check_error tau_overshoot {measure::settling_tau [concat {20e-12 -12e-12 8e-12 -5e-12} [lrepeat 16 0.0]] 16 1e-12} "*changes sign*"
check_error tau_settled {measure::settling_tau [concat {0.5e-12 0.3e-12 0.2e-12 0.1e-12} [lrepeat 16 0.0]] 16 1e-12} "*only 0 errors above the floor*"
check_error tau_short {measure::settling_tau {5e-12 3e-12 2e-12} 16 1e-12} "*needs at least 19*"
check_error tau_empty {measure::settling_tau {} 16 1e-12} "*needs at least 19*"
check_error tau_garbled {measure::settling_tau [lreplace [decaying 60e-12 0 5.7 40] 3 3 abc] 16 1e-12} "*abc*"
check_error tau_count {measure::settling_tau [decaying 60e-12 0 5.7 40] 0 1e-12} "*positive integer*"
check_error tau_floor {measure::settling_tau [decaying 60e-12 0 5.7 40] 16 0} "*floor must be positive*"

# Decisions sampled on a waveform that is high from 2 to 5

set level_times {0 1.9 2.1 4.9 5.1 8}
set level_values {0 0 0.7 0.7 0 0}
check share_half {measure::high_share $level_times $level_values {1 3 4 6} 0.35} 0.5 1e-12
check share_all {measure::high_share $level_times $level_values {2.5 3 4.5} 0.35} 1.0 1e-12
check share_none {measure::high_share $level_times $level_values {0.5 5.5 7} 0.35} 0.0 1e-12
check share_quarter {measure::high_share $level_times $level_values {0.5 2.5 5.5 7} 0.35} 0.25 1e-12
check share_end {measure::high_share $level_times $level_values {8} 0.35} 0.0 1e-12
check_error share_outside {measure::high_share $level_times $level_values {1 9} 0.35} "*outside the waveform*"
check_error share_no_samples {measure::high_share $level_times $level_values {} 0.35} "*no sample times*"
check_error share_backwards {measure::high_share $level_times $level_values {3 1} 0.35} "*go backwards*"
check_error share_garbled {measure::high_share $level_times {0 0 0.7 x 0 0} {3} 0.35} "*x*"

# Reference spur

set fref 250e6
set n 16
set carrier [expr {$n * $fref}]

# Edges of a square wave at the carrier with phase beta_one sin(x) + beta_two sin(2x), where
# x = 2 pi fref t. Rises sit on whole cycles of phase, falls half a cycle later.
proc modulated_edges {carrier fref modulation first last} {
    global pi
    lassign $modulation beta_one beta_two
    set rises {}
    set falls {}
    for {set half [expr {int(floor(2.0 * $first * $carrier))}]} {$half <= 2.0 * $last * $carrier} {incr half} {
        set target [expr {$half * $pi}]
        set time [expr {$half / (2.0 * $carrier)}]
        for {set step 0} {$step < 30} {incr step} {
            set x [expr {2.0 * $pi * $fref * $time}]
            set phase [expr {2.0 * $pi * $carrier * $time + $beta_one * sin($x) + $beta_two * sin(2.0 * $x)}]
            set slope [expr {2.0 * $pi * ($carrier + $fref * ($beta_one * cos($x) + 2.0 * $beta_two * cos(2.0 * $x)))}]
            set time [expr {$time - ($phase - $target) / $slope}]
        }
        if {$half % 2 == 0} {
            lappend rises $time
        } else {
            lappend falls $time
        }
    }
    return [list $rises $falls]
}

# Largest sideband of exp(j phase) from 512 samples of one reference period. The sum
# converges geometrically for a smooth periodic phase, and the square's higher harmonics
# put nothing measurable near the carrier.
proc expected_spur {n modulation} {
    global pi
    lassign $modulation beta_one beta_two
    set samples 512
    set worst 0.0
    for {set k 0} {$k <= $n / 2} {incr k} {
        foreach side {-1 1} {
            set real 0.0
            set imaginary 0.0
            for {set i 0} {$i < $samples} {incr i} {
                set x [expr {2.0 * $pi * $i / $samples}]
                set angle [expr {$beta_one * sin($x) + $beta_two * sin(2.0 * $x) - $side * $k * $x}]
                set real [expr {$real + cos($angle)}]
                set imaginary [expr {$imaginary + sin($angle)}]
            }
            set magnitude [expr {hypot($real, $imaginary)}]
            if {$k == 0} {
                set carrier $magnitude
            } else {
                set worst [expr {max($worst, $magnitude)}]
            }
        }
    }
    return [expr {20.0 * log10($worst / $carrier)}]
}

proc bessel {order x} {
    set sum 0.0
    set term [expr {pow($x / 2.0, $order)}]
    for {set i 1} {$i <= $order} {incr i} {
        set term [expr {$term / $i}]
    }
    for {set k 0} {$k < 30} {incr k} {
        set sum [expr {$sum + $term}]
        set term [expr {-$term * ($x / 2.0) ** 2 / (($k + 1) * ($k + 1 + $order))}]
    }
    return $sum
}

# The window opens and closes with the output high
set t0 10.1e-9
set t1 26.1e-9
lassign [modulated_edges $carrier $fref {0.02 0} 9.9e-9 26.3e-9] rises falls
check spur_single_tone {measure::spur $rises $falls $t0 $t1 $fref $n} \
    [expr {20.0 * log10([bessel 1 0.02] / [bessel 0 0.02])}] 1e-3
check spur_single_tone_numeric {measure::spur $rises $falls $t0 $t1 $fref $n} [expected_spur $n {0.02 0}] 1e-3

# Worst sideband at k = 2, then at k = 1 below the carrier (0.17 dB over the upper one),
# then at k = 1 above it
foreach {name modulation} {
    second_worst {0.02 0.05}
    lower_worst {0.05 0.02}
    upper_worst {0.05 -0.02}
} {
    lassign [modulated_edges $carrier $fref $modulation 9.9e-9 26.3e-9] rises falls
    check spur_$name {measure::spur $rises $falls $t0 $t1 $fref $n} [expected_spur $n $modulation] 1e-3
}

# Only the edges inside the window, so it starts on a fall and ends on a rise
lassign [modulated_edges $carrier $fref {0.02 0} 9.9e-9 26.3e-9] rises falls
set rises [lmap time $rises {expr {$time > $t0 && $time < $t1 ? $time : [continue]}}]
set falls [lmap time $falls {expr {$time > $t0 && $time < $t1 ? $time : [continue]}}]
check spur_inside {measure::spur $rises $falls $t0 $t1 $fref $n} \
    [expr {20.0 * log10([bessel 1 0.02] / [bessel 0 0.02])}] 1e-3

lassign [modulated_edges $carrier $fref {0 0} 9.9e-9 26.3e-9] rises falls
check spur_clean {measure::spur $rises $falls $t0 $t1 $fref $n} -240.0 1e-9
check_error spur_partial_window {measure::spur $rises $falls $t0 [expr {$t1 + 2e-9}] $fref $n} "*not a whole number*"
check_error spur_reversed_window {measure::spur $rises $falls $t1 $t0 $fref $n} "*not after its start*"
check_error spur_small_n {measure::spur $rises $falls $t0 $t1 $fref 1} "*at least 2*"
check_error spur_no_edges {measure::spur {} {} $t0 $t1 $fref $n} "*no edges*"
check_error spur_double_rise {measure::spur [lsort -real [concat $rises 15.01e-9]] $falls $t0 $t1 $fref $n} "*two rises in a row*"
check_error spur_no_carrier {measure::spur {1e-9} {} $t0 $t1 $fref $n} "*no carrier*"
check_error spur_garbled {measure::spur [lreplace $rises 5 5 abc] $falls $t0 $t1 $fref $n} "*abc*"

# Averages

set ramp_times {}
set ramp_values {}
for {set i 0} {$i <= 10} {incr i} {
    lappend ramp_times $i
    lappend ramp_values [expr {3.0 + 2.0 * $i}]
}
check mean_ramp {measure::mean_between $ramp_times $ramp_values 2.5 7.25} 12.75 1e-12
check mean_whole {measure::mean_between $ramp_times $ramp_values 0 10} 13.0 1e-12

set pulse_times {0 1 1.1 2 2.1 3}
set pulse_values {0 0 -1e-3 -1e-3 0 0}
check mean_pulse {measure::mean_between $pulse_times $pulse_values 0 3} [expr {-1e-3 / 3.0}] 1e-15
check mean_pulse_edge {measure::mean_between $pulse_times $pulse_values 0.5 1.05} [expr {-1.25e-5 / 0.55}] 1e-15
check_error mean_early_start {measure::mean_between $pulse_times $pulse_values -0.1 2} "*outside the samples*"
check_error mean_late_end {measure::mean_between $pulse_times $pulse_values 1 3.1} "*outside the samples*"
check_error mean_reversed {measure::mean_between $pulse_times $pulse_values 2 1} "*not after its start*"
check_error mean_lengths {measure::mean_between $pulse_times {0 0} 0 1} "*6 times but 2 values*"
check_error mean_garbled {measure::mean_between $pulse_times {0 0 -1e-3 -1e-3 0 nan} 0 1} "*values hold \"nan\"*"
check_error mean_blank {measure::mean_between $pulse_times {0 0 -1e-3 {} 0 0} 0 1} "*values hold \"\"*"

# Relative change between two windows

set falling_values [lmap value $ramp_values { expr {26.0 - $value} }]
check change_rising {measure::relative_change $ramp_times $ramp_values {0 2} {8 10}} 3.2 1e-12
check change_falling {measure::relative_change $ramp_times $falling_values {0 2} {8 10}} [expr {-16.0 / 21.0}] 1e-12
check change_windows_swapped {measure::relative_change $ramp_times $ramp_values {8 10} {0 2}} [expr {-16.0 / 21.0}] 1e-12
check change_none {measure::relative_change $ramp_times [lrepeat 11 8.6e-6] {0 4} {6 10}} 0.0 1e-12
check_error change_negative {measure::relative_change $pulse_times $pulse_values {0 3} {1 2}} "*not positive*"
check_error change_window {measure::relative_change $ramp_times $ramp_values {0} {8 10}} "*window is {start end}*"
check_error change_outside {measure::relative_change $ramp_times $ramp_values {0 2} {9 11}} "*outside the samples*"
check_error change_garbled {measure::relative_change $ramp_times [lreplace $ramp_values 3 3 x] {0 2} {8 10}} "*values hold \"x\"*"
