# Unit tests of the injection bench's figures

set here [file dirname [info script]]
source [file join $here .. scripts inject.tcl]
source [file join $here waves.tcl]

# Ring frequency from four periods

check inject_frequency {inject::frequency 1e-9} 4e9 1
check inject_frequency_slow {inject::frequency 2e-9} 2e9 1
check_error inject_frequency_negative {inject::frequency -1e-9} "*span of four ring periods reads \"-1e-9\"*"
check_error inject_frequency_zero {inject::frequency 0} "*reads \"0\"*"
check_error inject_frequency_garbled {inject::frequency {}} "*reads \"\"*"

# Band choice on a ring that runs 6 GHz in band 0 and 0.1 GHz slower each band up. The 1% margin
# makes it 24 at N = 14 (3.535 GHz), where 3.5 GHz would give 25.
set visits {}
proc ring {offset n band} {
    lappend ::visits $band
    return [expr {6e9 - $offset - 0.1e9 * $band}]
}
check inject_band_14 {inject::pick_band {ring 0} 14 250e6} 24
check inject_band_visits {set visits} {16 24 28 26 25}
check inject_band_18 {inject::pick_band {ring 0} 18 250e6} 14
check inject_band_slowest {inject::pick_band {ring -5e9} 14 250e6} 31
set visits {}
check inject_band_zero {inject::pick_band {ring 2.45e9} 14 250e6} 0
check inject_band_zero_measured {set visits} {16 8 4 2 1 0}
check_error inject_band_too_slow {inject::pick_band {ring 2.5e9} 14 250e6} "*band 0 does not reach 3.5350 GHz at N = 14*"
check_error inject_band_garbled {inject::pick_band {apply {{n band} { return fast }}} 14 250e6} "*band 16 gave \"fast\"*"

# Median and signed worst

check inject_median_odd {inject::median {3e-12 1e-12 2e-12}} 2e-12 1e-24
check inject_median_even {inject::median {4e-12 1e-12 3e-12 2e-12}} 3e-12 1e-24
check_error inject_median_empty {inject::median {}} "*empty list*"
check_error inject_median_garbled {inject::median {1e-12 x}} "*not a finite number*"
check inject_worst_negative {inject::worst {3e-12 -5e-12 2e-12}} -5e-12 1e-24
check inject_worst_negative_reversed {inject::worst {2e-12 -5e-12 3e-12}} -5e-12 1e-24
check inject_worst_positive {inject::worst {-3e-12 5e-12 -4e-12}} 5e-12 1e-24
check inject_worst_positive_first {inject::worst {5e-12 -3e-12 -4e-12}} 5e-12 1e-24
check inject_worst_tie {inject::worst {-5e-12 5e-12}} -5e-12 1e-24
check_error inject_worst_empty {inject::worst {}} "*empty list*"
check_error inject_worst_garbled {inject::worst {nan}} "*not a finite number*"

# Injection run at N = 14: ref rises at 1.2 ns and every 4 ns, injection on at 4.2 ns, and mux_p
# rising DELAY after each reference edge and every 4 ns / 14 between. The first high half-period
# after injection k is stretched by the k-th of STRETCHES, while the next rise stays in place.
# The bench's run to 22.4 ns holds five injections, the last one unstretched here.
set period [expr {4e-9 / 14}]
proc injection {stretches {delay 10e-12} {n 14} {stop 22.4e-9}} {
    global period
    set cycle [expr {4e-9 / $n}]
    set ref [waves::clock 1.2e-9 4e-9 2e-9 $stop]
    set mux {}
    for {set j -13} {5.2e-9 + $delay + ($j + 0.5) * $cycle < $stop} {incr j} {
        set rise [expr {5.2e-9 + $delay + $j * $cycle}]
        set stretch 0
        if {$j >= 0 && $j % $n == 0 && $j / $n < [llength $stretches]} { set stretch [lindex $stretches [expr {$j / $n}]] }
        lappend mux [list $rise 0.7] [list [expr {$rise + $cycle / 2 + $stretch}] 0]
    }
    return [waves::table [list v(ref) 0 $ref v(mux_p) 0 $mux]]
}

set good [inject::measure [injection {3e-12 -5e-12 2e-12 4e-12}] 0.7 14 4.2e-9 1e-9 4]
check inject_free {dict get $good free} [expr {$period / 2}] 1e-16
check inject_firsts {dict get $good firsts} [lmap stretch {3e-12 -5e-12 2e-12 4e-12 0} { expr {$period / 2 + $stretch} }] 1e-16
check inject_min_pulse {dict get $good min_pulse} [expr {$period / 2 - 5e-12}] 1e-16
check inject_stretches {dict get $good stretches} {3e-12 -5e-12 2e-12 4e-12 0} 1e-16
check inject_worst_stretch {inject::worst [dict get $good stretches]} -5e-12 1e-16
check inject_worst_stretch_positive {
    inject::worst [dict get [inject::measure [injection {-4e-12 2e-12 6e-12 -3e-12}] 0.7 14 4.2e-9 1e-9 4] stretches]
} 6e-12 1e-16
check inject_min_pulse_low {
    dict get [inject::measure [injection {-4e-12 2e-12 6e-12 -3e-12}] 0.7 14 4.2e-9 1e-9 4] min_pulse
} [expr {$period / 2 - 6e-12}] 1e-16
check inject_n_18 {
    dict get [inject::measure [injection {1e-12 1e-12 1e-12 1e-12} 10e-12 18] 0.7 18 4.2e-9 1e-9 4] free
} [expr {2e-9 / 18}] 1e-16

# Wrong counts, late or inverted edges, a short run and bad tables
check_error inject_count_13 {inject::measure [injection {0 0 0 0}] 0.7 13 4.2e-9 1e-9 4} \
    "*14 ring cycles between injections at 5210.0 ps*"
check_error inject_count_15 {inject::measure [injection {0 0 0 0}] 0.7 15 4.2e-9 1e-9 4} \
    "*14 ring cycles between injections at 5210.0 ps*"
check_error inject_late {inject::measure [injection {0 0 0 0} 120e-12] 0.7 14 4.2e-9 1e-9 4} "*only 0 injected edges, 4 wanted*"
check_error inject_inverted {
    set table [injection {0 0 0 0}]
    inject::measure [dict replace $table v(mux_p) [lmap value [dict get $table v(mux_p)] { expr {0.7 - $value} }]] 0.7 14 4.2e-9 1e-9 4
} "*only 0 injected edges*"
check_error inject_short {inject::measure [injection {0 0 0 0} 10e-12 14 14e-9] 0.7 14 4.2e-9 1e-9 4} "*only 3 injected edges, 4 wanted*"
check_error inject_no_ref {inject::measure [dict remove [injection {0 0 0 0}] v(ref)] 0.7 14 4.2e-9 1e-9 4} "*no column v(ref)*"
check_error inject_garbled {
    set table [injection {0 0 0 0}]
    inject::measure [dict replace $table v(mux_p) [lreplace [dict get $table v(mux_p)] 9 9 x]] 0.7 14 4.2e-9 1e-9 4
} "*not a finite number*"
