# Unit tests of the pump enable bench's pulse and step readings

set here [file dirname [info script]]
source [file join $here .. scripts enable.tcl]
source [file join $here waves.tcl]

# Pulses of up: 30 ps at 10 ns, a second at 14 ns, and one at 18 ns that never falls
set up [waves::table [list up 0 {{10e-9 0.7} {10.03e-9 0} {14e-9 0.7} {14.02e-9 0} {18e-9 0.7}}]]
set time [dict get $up time]
set values [dict get $up up]

set found [enable::pulse $time $values 0.35 8e-9 12e-9]
check enable_pulse_width {dict get $found width} 30e-12 1e-16
check enable_pulse_rise {dict get $found rise} 10e-9 1e-16
check enable_pulse_fall {dict get $found fall} 10.03e-9 1e-16
check enable_pulse_count {dict get $found count} 1
check enable_pulse_next {dict get [enable::pulse $time $values 0.35 12e-9 16e-9] width} 20e-12 1e-16
check enable_pulse_both {dict get [enable::pulse $time $values 0.35 8e-9 16e-9] count} 2
check enable_pulse_both_first {dict get [enable::pulse $time $values 0.35 8e-9 16e-9] width} 30e-12 1e-16
check enable_pulse_none {dict get [enable::pulse $time $values 0.35 11e-9 13e-9] width} 0.0 0
check enable_pulse_none_rise {dict get [enable::pulse $time $values 0.35 11e-9 13e-9] rise} ""

# A rise that comes just after the span belongs to the next compare
check enable_pulse_span_end {dict get [enable::pulse $time $values 0.35 6e-9 10e-9] count} 0

# A pulse already high at the start of the span is not counted
check enable_pulse_held {dict get [enable::pulse $time $values 0.35 10.01e-9 13e-9] width} 0.0 0

check_error enable_pulse_open {enable::pulse $time $values 0.35 16e-9 20e-9} "*rising at 18.0000 ns has not fallen*"
check_error enable_pulse_backwards {enable::pulse $time $values 0.35 12e-9 8e-9} "*before its start*"
check_error enable_pulse_garbled_start {enable::pulse $time $values 0.35 {} 8e-9} "*start \"\" is not a number*"
check_error enable_pulse_garbled_values {enable::pulse $time [lreplace $values 3 3 x] 0.35 8e-9 12e-9} "*not a finite number*"
check_error enable_pulse_missing {enable::pulse {} {} 0.35 8e-9 12e-9} "*at least 2 samples*"

# Compares at 10 ns and 14 ns, 4 ns apart. A normal compare: up from 10.000 to 10.030 ns and dn from
# 10.005 to 10.030 ns, vctrl 0.35 V rising 1 mV while up alone is on. A hazard: up from 14.000 ns
# held to 18.020 ns, dn only at 18.000 ns, vctrl rising 150 mV meanwhile. vctrl also falls 2 mV
# over a dn pulse alone at 22 ns.
set table [waves::points_table [list \
    v(xcore.up) {0 0 9.998e-9 0 10.002e-9 0.7 10.028e-9 0.7 10.032e-9 0 13.998e-9 0 14.002e-9 0.7 18.018e-9 0.7 18.022e-9 0 24e-9 0} \
    v(xcore.dn) {0 0 10.003e-9 0 10.007e-9 0.7 10.028e-9 0.7 10.032e-9 0 17.998e-9 0 18.002e-9 0.7 18.018e-9 0.7 18.022e-9 0 \
        21.998e-9 0 22.002e-9 0.7 22.018e-9 0.7 22.022e-9 0 24e-9 0} \
    v(vctrl) {0 0.35 10e-9 0.35 10.005e-9 0.351 14e-9 0.351 18.02e-9 0.501 22e-9 0.501 22.02e-9 0.499 24e-9 0.499}]]

set normal [enable::compare $table 0.7 10e-9 4e-9 250e-12]
check enable_compare_up {dict get $normal up} 30e-12 1e-16
check enable_compare_dn {dict get $normal dn} 25e-12 1e-16
check enable_compare_step {dict get $normal step} 1e-3 1e-9
check enable_compare_before {dict get $normal before} 9.9e-9 1e-16
check enable_compare_after {dict get $normal after} 10.13e-9 1e-16

set hazard [enable::compare $table 0.7 14e-9 4e-9 250e-12]
check enable_hazard_up {dict get $hazard up} 4.02e-9 1e-16
check enable_hazard_dn {dict get $hazard dn} 0.0 0
check enable_hazard_step {dict get $hazard step} 0.150 1e-9

set after [enable::compare $table 0.7 18e-9 4e-9 250e-12]
check enable_after_hazard_up {dict get $after up} 0.0 0
check enable_after_hazard_dn {dict get $after dn} 20e-12 1e-16

set down [enable::compare $table 0.7 22e-9 4e-9 250e-12]
check enable_down_step {dict get $down step} -2e-3 1e-9

check_error enable_compare_missing {enable::compare [dict remove $table v(vctrl)] 0.7 10e-9 4e-9 250e-12} "*no column v(vctrl)*"
check_error enable_compare_open {
    enable::compare [waves::table {v(xcore.up) 0 {{10e-9 0.7}} v(xcore.dn) 0 {} v(vctrl) 0.35 {}}] 0.7 10e-9 4e-9 250e-12
} "*has not fallen*"
check_error enable_compare_two {
    enable::compare [waves::table {v(xcore.up) 0 {{10e-9 0.7} {10.02e-9 0} {11e-9 0.7} {11.02e-9 0}} v(xcore.dn) 0 {{12.5e-9 0}} v(vctrl) 0.35 {}}] 0.7 10e-9 4e-9 250e-12
} "*2 up pulses*"
check_error enable_compare_edge_outside {enable::compare $table 0.7 30e-9 4e-9 250e-12} "*outside the samples*"

# vctrl with a 0.2 mV triangle at the 250 ps output period and a 1 mV rise under the normal compare's
# pulses. Read at single points 9.9 and 10.13 ns, the triangle would add 0.03 mV to the step.
set ripple {}
for {set k 0} {$k <= 24} {incr k} {
    set t [expr {9e-9 + $k * 125e-12}]
    lappend ripple $t [expr {0.35 + ($k % 2 ? 1e-4 : -1e-4) + ($t > 10.001e-9 ? 1e-3 : 0)}]
}
set rippled [waves::points_table [list v(xcore.up) [list 0 0 9.998e-9 0 10.002e-9 0.7 10.028e-9 0.7 10.032e-9 0 12e-9 0] \
    v(xcore.dn) [list 0 0 10.003e-9 0 10.007e-9 0.7 10.028e-9 0.7 10.032e-9 0 12e-9 0] v(vctrl) $ripple]]
check enable_compare_ripple {dict get [enable::compare $rippled 0.7 10e-9 4e-9 250e-12] step} 1e-3 1e-9
check enable_compare_ripple_up {dict get [enable::compare $rippled 0.7 10e-9 4e-9 250e-12] up} 30e-12 1e-16
