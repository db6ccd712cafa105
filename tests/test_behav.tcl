# Unit tests of the model's measurement code

source [file join [file dirname [info script]] .. scripts behav.tcl]
set pi [expr {acos(-1.0)}]

# Decay after a phase step

proc decay {settled amplitude ratio count} {
    set errors {}
    for {set k 0} {$k < $count} {incr k} { lappend errors [expr {$settled + $amplitude * $ratio ** $k}] }
    return $errors
}
check decay_late {behav::decay_ratio [decay 3e-12 10e-12 0.8 20]} 0.8 1e-4
check decay_early {behav::decay_ratio [decay 3e-12 -10e-12 0.7 20]} 0.7 1e-4
check decay_fast {behav::decay_ratio [decay -2e-12 40e-12 0.4 12]} 0.4 1e-4
check decay_slow {behav::decay_ratio [decay 1e-12 20e-12 0.95 30]} 0.95 1e-4
check gain {behav::loop_gain [decay 3e-12 10e-12 0.84 25]} 0.16 1e-4
check tau {behav::settling_tau [decay 3e-12 10e-12 0.8 20]} [expr {-1.0 / log(0.8)}] 1e-3
check decay_fit_late {behav::decay_fit [decay 3e-12 -60e-12 0.82 30]} {3e-12 -60e-12 0.82} 1e-6
check decay_fit_offset_sign {lindex [behav::decay_fit [decay -2e-12 60e-12 0.82 30]] 0} -2e-12 1e-15
check decay_fit_amplitude_sign {lindex [behav::decay_fit [decay -2e-12 60e-12 0.82 30]] 1} 60e-12 1e-15

# What is left of the settling: |A| r^k at the first compare read, whichever way the start lay
check left_late {behav::settling_left {1e-12 -60e-12 0.8} 24 29} [expr {60e-12 * 0.8 ** 24}] 1e-18
check left_early {behav::settling_left {1e-12 60e-12 0.8} 24 29} [expr {60e-12 * 0.8 ** 24}] 1e-18
check left_twice_as_long {expr {[behav::settling_left {0 60e-12 0.8} 12 20] / [behav::settling_left {0 60e-12 0.8} 24 30]}} [expr {0.8 ** -12}] 1e-6
check left_from_fit {behav::settling_left [behav::decay_fit [decay 0.5e-12 -62e-12 0.8 36]] 30 35} [expr {62e-12 * 0.8 ** 30}] 1e-16
check_error left_backwards {behav::settling_left {0 60e-12 0.8} 30 24} "*backwards*"
check_error left_growing {behav::settling_left {0 60e-12 1.1} 24 30} "*does not decay*"
check_error left_short_fit {behav::settling_left {60e-12 0.8} 24 30} "*at least 3*"
check_error left_garbled {behav::settling_left {0 x 0.8} 24 30} "*\"x\"*"
check_error left_index {behav::settling_left {0 60e-12 0.8} 2.5 30} "*not a compare index*"
# The whole step run: a start transient, the step's compare, then the response, one ratio for both
proc step_run {settled start response ratio step count} {
    set errors {}
    for {set k 0} {$k < $count} {incr k} {
        set error [expr {$settled + $start * $ratio ** $k}]
        if {$k == $step} { set error [expr {$error - 80e-12}] }
        if {$k > $step} { set error [expr {$error + $response * $ratio ** ($k - $step - 1)}] }
        lappend errors $error
    }
    return $errors
}
check step_ratio_typical {behav::step_ratio [step_run 3e-12 5e-12 13e-12 0.84 10 35] 10} 0.84 1e-4
check step_ratio_slow {behav::step_ratio [step_run 3e-12 -8e-12 6.4e-12 0.93 10 35] 10} 0.93 1e-4
check step_ratio_fast {behav::step_ratio [step_run -1e-12 2e-12 30e-12 0.6 6 20] 6} 0.6 1e-4
check_error step_ratio_edge {behav::step_ratio [step_run 3e-12 5e-12 13e-12 0.84 10 35] 33} "*too few compares*"
check_error step_ratio_flat {behav::step_ratio [lrepeat 20 3e-12] 10} "*does not decay*"
check_error step_ratio_garbled {behav::step_ratio [lreplace [step_run 3e-12 5e-12 13e-12 0.84 10 35] 4 4 q] 10} "*\"q\"*"
check_error decay_growing {behav::decay_ratio [decay 0 1e-12 1.2 10]} "*does not decay*"
check_error decay_short {behav::decay_ratio {1e-12 2e-12 3e-12}} "*at least 5*"
check_error decay_garbled {behav::decay_ratio {5e-12 4e-12 abc 2e-12 1e-12 1e-12}} "*abc*"
check_error decay_nan {behav::decay_ratio {5e-12 4e-12 nan 2e-12 1e-12 1e-12}} "*nan*"

# Bandwidth of the sampled loop

check bandwidth_016 {behav::bandwidth 0.16 250e6} [expr {250e6 * log(1 / 0.84) / (2 * $pi)}] 1e-3
check bandwidth_floor {behav::bandwidth 0.118 250e6} 5.0e6 2e4
check_error bandwidth_zero {behav::bandwidth 0 250e6} "*outside 0 to 1*"
check_error bandwidth_one {behav::bandwidth 1.0 250e6} "*outside 0 to 1*"

# Tone amplitudes, a cosine and sine at each frequency fitted at once

proc tones {count period components {offset 0}} {
    global pi
    set times {}
    set values {}
    for {set i 0} {$i < $count} {incr i} {
        set time [expr {$i * $period}]
        set value $offset
        foreach {frequency amplitude phase} $components {
            set value [expr {$value + $amplitude * sin(2 * $pi * $frequency * $time + $phase)}]
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# 1 MHz over half its period, beside a tone at 40 MHz and an offset
lassign [tones 2000 0.25e-9 {1e6 3e-12 0.3 40e6 5e-12 1.2} 1e-12] times values
check tone_half_period {behav::tone_amplitudes $times $values {1e6 40e6}} {3e-12 5e-12} 1e-18
check tone_swapped {behav::tone_amplitudes $times $values {40e6 1e6}} {5e-12 3e-12} 1e-18
check tone_absent {behav::tone_amplitudes $times $values {1e6 40e6 77e6}} {3e-12 5e-12 0} 1e-18
check_error tone_twice {behav::tone_amplitudes $times $values {1e6 1e6}} "*cannot be told apart*"
check_error tone_lengths {behav::tone_amplitudes $times [lrange $values 1 end] {1e6}} "*2000 times but 1999*"
check_error tone_garbled {behav::tone_amplitudes $times [lreplace $values 7 7 abc] {1e6}} "*abc*"
check_error tone_few {behav::tone_amplitudes {0 1 2 3 4} {0 1 0 1 0} {0.1 0.2}} "*5 samples for 5 unknowns*"

# Transfer from reference edges to output edges. The output's N edges a cycle carry the reference's
# phase times a known gain, so the transfer is that gain at every tone.
proc edges {count period shift_of} {
    set edges {}
    for {set i 0} {$i < $count} {incr i} {
        set time [expr {4e-9 + $i * $period}]
        lappend edges [expr {$time + [{*}$shift_of $time]}]
    }
    return $edges
}
proc modulation {gain time} {
    global pi
    return [expr {$gain * (4e-12 * sin(2 * $pi * 10e6 * $time) + 2e-12 * sin(2 * $pi * 110e6 * $time + 0.5))}]
}
set ref_edges [edges 125 4e-9 {modulation 1.0}]
set out_edges [edges 2000 250e-12 {modulation 1.25}]
check transfer_gain {behav::transfer $ref_edges $out_edges 250e6 16 {10e6 110e6}} {1.25 1.25} 1e-5
set out_edges [edges 2000 250e-12 {modulation 0.8}]
check transfer_loss {behav::transfer $ref_edges $out_edges 250e6 16 {110e6 10e6}} {0.8 0.8} 1e-5
check_error transfer_no_tone {behav::transfer $ref_edges $out_edges 250e6 16 {10e6 50e6}} "*no input tone at 50e6 Hz*"
check_error transfer_garbled {behav::transfer [lreplace $ref_edges 3 3 x] $out_edges 250e6 16 {10e6}} "*\"x\"*"

# Refinement around the peak

check refine_middle {behav::refine {1e6 5e6 10e6 20e6 40e6} {1.0 1.05 1.08 1.06 1.0} 1e6 125e6} {8e6 11e6 14e6 17e6} 1
check refine_middle_reversed {behav::refine {1e6 5e6 10e6 20e6 40e6} {1.0 1.06 1.08 1.05 1.0} 1e6 125e6} {8e6 11e6 14e6 17e6} 1
check refine_other_peak {behav::refine {1e6 5e6 10e6 20e6 40e6} {1.0 1.08 1.05 1.06 1.0} 1e6 125e6} {3e6 6e6 8e6} 1
check refine_top {behav::refine {40e6 80e6 110e6} {1.0 1.01 1.02} 5e6 125e6} {90e6 100e6 105e6 115e6} 1
check refine_first {behav::refine {1e6 5e6 10e6} {1.2 1.0 0.9} 1e6 125e6} {2e6 3e6 4e6} 1
check refine_fine_grid {behav::refine {1e6 2e6 5e6} {1.3 1.0 0.9} 1e6 125e6} {1.2e6 1.4e6 1.6e6 1.8e6} 1
check_error refine_no_gap {behav::refine {1e6 1.0000001e6 5e6} {1.3 1.0 0.9} 1e6 125e6} "*no new tone*"
check_error refine_lengths {behav::refine {1e6 5e6} {1.0} 1e6 125e6} "*at least 2 magnitudes*"
check_error refine_garbled {behav::refine {1e6 5e6 10e6} {1.0 oops 1.0} 1e6 125e6} "*oops*"

# Injection errors, ring early and late in both orders

check errors_early_late {behav::errors {4e-9 8e-9} {3.74e-9 3.99e-9 4.24e-9 7.76e-9 8.012e-9 8.26e-9}} {-10e-12 12e-12} 1e-21
check errors_late_early {behav::errors {4e-9 8e-9} {3.76e-9 4.012e-9 4.26e-9 7.74e-9 7.99e-9 8.24e-9}} {12e-12 -10e-12} 1e-21
check_error errors_no_ring {behav::errors {4e-9} {3.99e-9}} "*at least 2 ring falls*"
check errors_fb_delay {behav::errors {4e-9 8e-9} {3.74e-9 3.995e-9 4.24e-9 7.76e-9 7.993e-9 8.26e-9} 5e-12} {0 -2e-12} 1e-21

# Errors of the model as its PFD sees them: ref t_ref_rise of the N's ramp setting after ref_in, fb 1 ps
# and t_sq after ring_p falls. N = 16 is setting 4 and N = 14 setting 2.
set ramp_fit {t_sq 4e-12 t_ref_rise_4 110e-12 t_ref_rise_2 120e-12}
check ramp_codes {lmap n {14 15 16 17 18 12 19} { behav::ramp_code $n }} {2 3 4 5 6 0 7}
check_error ramp_code_wide {behav::ramp_code 32} "*not an N of five bits*"
check_error ramp_code_garbled {behav::ramp_code 1x} "*not an N of five bits*"
check model_ref {behav::model_ref $ramp_fit 16 {1e-9 5e-9}} {1.11e-9 5.11e-9} 1e-21
check pfd_early_late {behav::injection_errors $ramp_fit 16 {1e-9 5e-9} {0.99e-9 1.1e-9 1.35e-9 4.85e-9 5.112e-9 5.35e-9}} {-5e-12 7e-12} 1e-21
check pfd_late_early {behav::injection_errors $ramp_fit 16 {1e-9 5e-9} {0.85e-9 1.112e-9 1.35e-9 4.99e-9 5.1e-9 5.35e-9}} {7e-12 -5e-12} 1e-21
check pfd_other_n {behav::injection_errors $ramp_fit 14 {1e-9 5e-9} {0.99e-9 1.1e-9 1.35e-9 4.85e-9 5.112e-9 5.35e-9}} {-15e-12 -3e-12} 1e-21
check_error pfd_no_setting {behav::injection_errors $ramp_fit 18 {1e-9} {0.99e-9 1.1e-9}} "*no t_ref_rise_6*"
check_error pfd_no_sq {behav::injection_errors {t_ref_rise_4 110e-12} 16 {1e-9} {0.99e-9 1.1e-9}} "*no t_sq*"
check_error pfd_garbled {behav::injection_errors $ramp_fit 16 {1e-9 x} {0.99e-9 1.1e-9}} "*\"x\"*"

# Reference buffer delays from one rise and one fall of ref_in
set buffer_edges {ref_rise 1.115e-9 ref_fall 3.153e-9 pre_rise 1.013e-9 pre_fall 1.102e-9 clk_rise 1.017e-9 clk_fall 3.118e-9}
check refbuf_timing {
    set timing [behav::refbuf_timing 1e-9 3.1e-9 $buffer_edges]
    lmap key {t_ref_rise t_ref_fall t_pre_start t_pre_end t_clk_rise t_clk_fall} { dict get $timing $key }
} {115e-12 53e-12 13e-12 102e-12 17e-12 18e-12} 1e-21
check_error refbuf_ref_early {behav::refbuf_timing 1e-9 3.1e-9 [dict replace $buffer_edges ref_rise 0.99e-9]} "*ref_rise*outside*"
check_error refbuf_ref_swapped {
    behav::refbuf_timing 1e-9 3.1e-9 [dict replace $buffer_edges ref_rise 3.153e-9 ref_fall 1.115e-9]
} "*ref_rise*outside*"
check_error refbuf_clk_swapped {
    behav::refbuf_timing 1e-9 3.1e-9 [dict replace $buffer_edges clk_rise 3.118e-9 clk_fall 1.017e-9]
} "*clk_rise*outside*"
check_error refbuf_pre_after_ref {behav::refbuf_timing 1e-9 3.1e-9 [dict replace $buffer_edges pre_fall 1.12e-9]} "*pre_fall*outside*"
check_error refbuf_pre_swapped {
    behav::refbuf_timing 1e-9 3.1e-9 [dict replace $buffer_edges pre_rise 1.102e-9 pre_fall 1.013e-9]
} "*pre_fall*outside*"
check_error refbuf_input_swapped {behav::refbuf_timing 3.1e-9 1e-9 $buffer_edges} "*not after its rise*"
check_error refbuf_two_edges {behav::refbuf_timing 1e-9 3.1e-9 [dict replace $buffer_edges ref_rise {1.115e-9 1.2e-9}]} "*2 ref_rise edges*"
check_error refbuf_no_edge {behav::refbuf_timing 1e-9 3.1e-9 [dict replace $buffer_edges pre_rise {}]} "*0 pre_rise edges*"
check_error refbuf_missing {behav::refbuf_timing 1e-9 3.1e-9 [dict remove $buffer_edges clk_fall]} "*no clk_fall*"
check_error refbuf_garbled {behav::refbuf_timing 1e-9 3.1e-9 [dict replace $buffer_edges ref_fall 3.1x]} "*\"3.1x\"*"

# Cut of a late ring's high phase by force: mux_p high and sel low when ref_in rises at 1.5 ns
set cut_edges {{1.0e-9 1.6e-9} {0.6e-9 1.57e-9} {0.1e-9 1.53e-9} {0.3e-9}}
check force_cut {behav::force_cut 1.5e-9 {*}$cut_edges} 70e-12 1e-21
check force_cut_first_fall {behav::force_cut 1.5e-9 {1.0e-9 1.6e-9} {0.6e-9 1.57e-9 1.59e-9} {0.1e-9 1.53e-9} {0.3e-9}} 70e-12 1e-21
check_error force_cut_mux_low {behav::force_cut 1.5e-9 {1.0e-9 1.6e-9} {0.6e-9 1.2e-9 1.57e-9} {0.1e-9 1.53e-9} {0.3e-9}} "*mux_p is not high*"
check_error force_cut_sel_high {behav::force_cut 1.5e-9 {1.0e-9 1.6e-9} {0.6e-9 1.57e-9} {0.1e-9 0.5e-9 1.53e-9} {0.3e-9}} "*sel is not low*"
check_error force_cut_no_fall {behav::force_cut 1.5e-9 {1.0e-9 1.6e-9} {0.6e-9} {0.1e-9 1.53e-9} {0.3e-9}} "*never falls*"
check_error force_cut_no_set {behav::force_cut 1.5e-9 {1.0e-9 1.6e-9} {0.6e-9 1.57e-9} {0.1e-9 1.58e-9} {0.3e-9}} "*without sel rising*"
check_error force_cut_garbled {behav::force_cut 1.5e-9 {1.0e-9 1.6e-9} {0.6e-9 1.57e-9} {0.1e-9 1.53e-9} {0.3e9x}} "*\"0.3e9x\"*"

# Arbiter flip

check flip_middle {behav::flip {-3e-12 -1e-12 1e-12 3e-12} {1 1 0 0}} 0.0 1e-18
check flip_low {behav::flip {-3e-12 -1e-12 1e-12 3e-12} {1 0 0 0}} -2e-12 1e-18
check flip_high {behav::flip {-3e-12 -1e-12 1e-12 3e-12} {1 1 1 0}} 2e-12 1e-18
check_error flip_back {behav::flip {-3e-12 -1e-12 1e-12 3e-12} {1 0 1 0}} "*does not turn once*"
check_error flip_wrong_way {behav::flip {-3e-12 -1e-12 1e-12 3e-12} {0 0 1 1}} "*does not turn once*"
check_error flip_never {behav::flip {-3e-12 -1e-12 1e-12 3e-12} {1 1 1 1}} "*never turns*"
check_error flip_garbled {behav::flip {-3e-12 -1e-12 1e-12} {1 x 0}} "*0 or 1*"

# Tuning table: periods linear in the band and one shape in ln f for every band are met exactly,
# from bands 0, 16 and 31 at 0.37 V and two bands measured in full

set levels $behav::points
check table_levels {llength $levels} 5
proc shape_of {level} { expr {exp(1.2 * ($level - 0.35) - 0.8 * ($level - 0.35) ** 2)} }
proc frequency_of {band level} { expr {[shape_of $level] / (200e-12 + 5e-12 * $band)} }
set anchors {}
foreach band {0 16 31} { dict set anchors $band [frequency_of $band 0.37] }
set curves {}
foreach band {9 22} { dict set curves $band [lmap level $levels { frequency_of $band $level }] }
set table [behav::tuning_table $curves $anchors 0.37]
check table_band_8_low {lindex [dict get $table curves] 8 0} [frequency_of 8 0.25] 1e3
check table_band_20_high {lindex [dict get $table curves] 20 4} [frequency_of 20 0.45] 1e3
check table_band_31_middle {lindex [dict get $table curves] 31 2} [frequency_of 31 0.35] 1e3
check table_band_9_kept {lindex [dict get $table curves] 9} [lmap level $levels { frequency_of 9 $level }] 1.0
check table_at_level {behav::table_frequency [dict create table $table] 5 0.37} [frequency_of 5 0.37] 1e3

# Two measured shapes, slope 1.2 and 0.6 in ln f: the others follow their mean, 0.9
dict set curves 22 [lmap level $levels { expr {[frequency_of 22 0.37] * exp(0.6 * ($level - 0.37))} }]
set mixed [behav::tuning_table $curves $anchors 0.37]
set mean_high [expr {(log([shape_of 0.45] / [shape_of 0.37]) + 0.6 * 0.08) / 2}]
check table_mean_shape {lindex [dict get $mixed curves] 3 4} [expr {[frequency_of 3 0.37] * exp($mean_high)}] 1e3
check table_mean_shape_kept {lindex [dict get $mixed curves] 22 0} [expr {[frequency_of 22 0.37] * exp(-0.6 * 0.12)}] 1e3

# No measured curve: every band is flat at its frequency at the level
set flat [behav::tuning_table {} $anchors 0.37]
check table_flat {lindex [dict get $flat curves] 12} [lrepeat 5 [frequency_of 12 0.37]] 1e3
check_error table_missing {behav::tuning_table $curves [dict remove $anchors 16] 0.37} "*band 16 was not measured at 0.37 V*"
check_error table_short_curve {behav::tuning_table [dict create 9 {4e9 4.1e9 4.2e9}] $anchors 0.37} "*at least 5 frequencies of band 9*"
check_error table_long_curve {behav::tuning_table [dict create 9 {4e9 4.1e9 4.2e9 4.3e9 4.4e9 4.5e9}] $anchors 0.37} "*band 9 has 6 frequencies*"
check_error table_garbled {behav::tuning_table $curves [dict replace $anchors 31 x] 0.37} "*\"x\"*"

# A preload that is not there fails before ngspice runs
set behav::preload [file join [file dirname [info script]] cases no_such_shim.vpi]
check_error preload_missing {behav::simulate preload {* deck}} "*no library*no_such_shim.vpi*"
set behav::preload ""

# Curve between and beyond its points: a parabola in ln f is met exactly between them, and ln f
# leaves at the end slope outside and bends flat, 7.5 per volt above and 20 below
set parabola [lmap level $levels { frequency_of 0 $level }]
check curve_between {behav::curve_frequency $levels $parabola 0.3125} [frequency_of 0 0.3125] 1e2
check curve_between_uneven {behav::curve_frequency {0.25 0.29 0.38 0.45} [lmap level {0.25 0.29 0.38 0.45} { frequency_of 0 $level }] 0.41} [frequency_of 0 0.41] 1e2
set end_slope [expr {1.2 - 1.6 * 0.10}]
check curve_beyond_high {behav::curve_frequency $levels $parabola 0.50} [expr {[frequency_of 0 0.45] * exp($end_slope * (1 - exp(-0.375)) / 7.5)}] 1e2
check curve_beyond_low {behav::curve_frequency $levels $parabola 0.20} [expr {[frequency_of 0 0.25] * exp(-(1.2 + 1.6 * 0.10) * (1 - exp(-1.0)) / 20)}] 1e2
check curve_top {expr {log([behav::curve_frequency $levels $parabola 5.0] / [frequency_of 0 0.45])}} [expr {$end_slope / 7.5}] 1e-9
check curve_bottom {expr {log([behav::curve_frequency $levels $parabola -5.0] / [frequency_of 0 0.25])}} [expr {-(1.2 + 1.6 * 0.10) / 20}] 1e-9
set leaving [expr {log([behav::curve_frequency $levels $parabola 0.450001] / [frequency_of 0 0.45]) / 1e-6}]
check curve_slope_leaving {set leaving} $end_slope 1e-4
# A kink in the measured slopes: the slope is continuous across the middle point
set kinked {3.80e9 3.99e9 4.19e9 4.30e9 4.41e9}
set below [expr {log([behav::curve_frequency $levels $kinked 0.35] / [behav::curve_frequency $levels $kinked 0.349999]) / 1e-6}]
set above [expr {log([behav::curve_frequency $levels $kinked 0.350001] / [behav::curve_frequency $levels $kinked 0.35]) / 1e-6}]
check curve_slope_continuous {expr {abs($above - $below) < 1e-4 * $below}} 1
check curve_slope_at_point {set below} [expr {(log(4.19 / 3.99) + log(4.30 / 4.19)) / 0.10}] 1e-4
check_error curve_falling_points {behav::curve_frequency {0.25 0.35 0.30 0.40 0.45} $kinked 0.33} "*must rise*"
check_error curve_short {behav::curve_frequency {0.25 0.35} {4e9 4.1e9} 0.3} "*2 points*"

# Table lookups: the curve, its inverse and its slope

set fit [dict create table [dict create points $levels curves [lrepeat 32 [lmap level $levels { expr {4.0e9 * exp(0.5 * ($level - 0.35))} }]]]]
check table_point {behav::table_frequency $fit 5 0.35} 4.0e9 1e-3
check table_inverse {behav::table_vctrl $fit 5 [expr {4.0e9 * exp(0.5 * 0.05)}]} 0.40 2e-6
check table_inverse_round_trip {behav::table_frequency $fit 5 [behav::table_vctrl $fit 5 4.1e9]} 4.1e9 10
check table_kappa {behav::table_kappa $fit 5 0.33} 0.5 1e-6
check_error table_out_of_reach {behav::table_vctrl $fit 5 9e9} "*does not reach*"
check curve_at_points {behav::curve_at {0.45 4.4e9 0.25 3.8e9 0.35 4.1e9 0.30 3.95e9 0.40 4.25e9}} {3.8e9 3.95e9 4.1e9 4.25e9 4.4e9} 1.0
check curve_at_three {behav::curve_at [concat {*}[lmap level {0.45 0.25 0.35} { list $level [frequency_of 3 $level] }]]} [lmap level $levels { frequency_of 3 $level }] 1e3
check_error curve_at_two {behav::curve_at {0.25 3.8e9 0.45 4.2e9}} "*at least 6*"
check_error curve_at_repeat {behav::curve_at {0.25 3.8e9 0.25 3.9e9 0.45 4.2e9}} "*must differ*"

# Period of a free ring from its output rises

check period_even {behav::period [lmap i [lsort -integer [lrepeat 1 {*}[lsearch -all [lrepeat 30 x] x]]] { expr {1e-9 + $i * 250e-12} }]} 250e-12 1e-20
check_error period_short {behav::period {1e-9 2e-9 3e-9}} "*at least 20*"

# Pump compliance: the level where a current, walked away from the middle, falls under half

check compliance_top {behav::compliance {0.35 0.45 0.55 0.65} {60e-6 59e-6 50e-6 10e-6} 0.7} 0.6 1e-9
check compliance_bottom {behav::compliance {0.35 0.25 0.15 0.05} {60e-6 58e-6 20e-6 1e-6} 0.0} [expr {0.25 - 0.1 * 28.0 / 38.0}] 1e-9
check compliance_holds {behav::compliance {0.35 0.45 0.55 0.65} {60e-6 59e-6 58e-6 57e-6} 0.7} 0.7
check_error compliance_negative {behav::compliance {0.35 0.45} {-1e-6 -2e-6} 0.7} "*not positive*"
check_error compliance_garbled {behav::compliance {0.35 0.45} {1e-6 z} 0.7} "*\"z\"*"

# Settling time to 1/e of the first deviation, rising and falling

set times {}
set rising {}
set falling {}
for {set i 0} {$i <= 400} {incr i} {
    set time [expr {$i * 1e-9}]
    lappend times $time
    set lag [expr {$time < 2e-9 ? 0.0 : 1.0 - exp(-($time - 2e-9) / 50e-9)}]
    lappend rising [expr {8e-6 * $lag}]
    lappend falling [expr {0.4 - 0.1 * $lag}]
}
check settling_rising {behav::settling_time $times $rising 2e-9 8e-6} 50e-9 1.01e-9
check settling_falling {behav::settling_time $times $falling 2e-9 0.3} 50e-9 1.01e-9
check settling_floor {behav::settling_time $times $rising 2e-9 0.0} 1e-9 1e-15
check_error settling_never {behav::settling_time $times $rising 2e-9 1.0} "*never come within*"
check_error settling_late {behav::settling_time [lrange $times 10 end] [lrange $rising 10 end] 2e-9 8e-6} "*begin after*"

# Preset resistance from a settling toward vpreset: a switch of 20 kohm on 1.66 pF, from both sides,
# with a flat second before the switch closes that the fit must leave out

proc preset_trace {start final resistance cint} {
    set times {}
    set values {}
    for {set i 0} {$i <= 2000} {incr i} {
        set time [expr {$i * 50e-12}]
        lappend times $time
        set lag [expr {$time < 1e-9 ? 0.0 : 1.0 - exp(-($time - 1e-9) / ($resistance * $cint))}]
        lappend values [expr {$start + ($final - $start) * $lag}]
    }
    return [list $times $values]
}
lassign [preset_trace 0.27 0.37 20e3 1.66e-12] times below
check preset_below {behav::preset_resistance $times $below 1e-9 0.37 1.66e-12} 20e3 20
lassign [preset_trace 0.47 0.37 8e3 1.66e-12] times above
check preset_above {behav::preset_resistance $times $above 1e-9 0.37 1.66e-12} 8e3 8
check preset_half_cap {behav::preset_resistance $times $above 1e-9 0.37 0.83e-12} 16e3 16
check_error preset_away {behav::preset_resistance $times [lmap value $below { expr {0.54 - $value} }] 1e-9 0.37 1.66e-12} "*samples between*"
check_error preset_still {behav::preset_resistance $times [lrepeat [llength $times] 0.3] 1e-9 0.37 1.66e-12} "*samples between*"
check_error preset_garbled {behav::preset_resistance $times [lreplace $above 5 5 nan] 1e-9 0.37 1.66e-12} "*not a finite number*"
check_error preset_short {behav::preset_resistance [lrange $times 0 9] $above 1e-9 0.37 1.66e-12} "*times but*"
check_error preset_no_cap {behav::preset_resistance $times $above 1e-9 0.37 0} "*not positive*"
