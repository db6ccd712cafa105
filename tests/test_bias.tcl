# Unit tests of the bias settling run's clock edges

source [file join [file dirname [info script]] .. scripts behav.tcl]

# A clock of linear ramps: low until RISE_START, up over RISE, high until FALL_START, down over FALL,
# sampled every picosecond from 0 to 3 ns at 0.7 V
proc ramp_clock {rise_start rise fall_start fall} {
    set times {}
    set values {}
    for {set step 0} {$step <= 3000} {incr step} {
        set time [expr {$step * 1e-12}]
        if {$time <= $rise_start} {
            set value 0.0
        } elseif {$time < $rise_start + $rise} {
            set value [expr {0.7 * ($time - $rise_start) / $rise}]
        } elseif {$time <= $fall_start} {
            set value 0.7
        } elseif {$time < $fall_start + $fall} {
            set value [expr {0.7 * (1.0 - ($time - $fall_start) / $fall)}]
        } else {
            set value 0.0
        }
        lappend times $time
        lappend values $value
    }
    return [list $times $values]
}

# Source edges at 0.2 and 2.2 ns; ramps from 24 ps after each, 10 ps up and 5 ps down
lassign [ramp_clock 224e-12 10e-12 2224e-12 5e-12] clock_times clock_values
check clock_rise_delay {dict get [behav::clock_ramps $clock_times $clock_values 0.7 0.2e-9 2.2e-9] rise_delay} 24e-12 1e-15
check clock_rise {dict get [behav::clock_ramps $clock_times $clock_values 0.7 0.2e-9 2.2e-9] rise} 10e-12 1e-15
check clock_fall_delay {dict get [behav::clock_ramps $clock_times $clock_values 0.7 0.2e-9 2.2e-9] fall_delay} 24e-12 1e-15
check clock_fall {dict get [behav::clock_ramps $clock_times $clock_values 0.7 0.2e-9 2.2e-9] fall} 5e-12 1e-15

# The fall slower than the rise, and later
lassign [ramp_clock 224e-12 5e-12 2240e-12 12e-12] slow_times slow_values
check clock_slow_fall {dict get [behav::clock_ramps $slow_times $slow_values 0.7 0.2e-9 2.2e-9] fall} 12e-12 1e-15
check clock_slow_fall_delay {dict get [behav::clock_ramps $slow_times $slow_values 0.7 0.2e-9 2.2e-9] fall_delay} 40e-12 1e-15
check clock_fast_rise {dict get [behav::clock_ramps $slow_times $slow_values 0.7 0.2e-9 2.2e-9] rise} 5e-12 1e-15

# An edge whose top is slower than the rest: 10% at 1.0008 ns, 50% at 1.004 and 90% at 1.008, so the
# ramp is 9 ps long and starts 99.5 ps after the source edge at 0.9 ns
set bent_times {0 1e-9 1.004e-9 1.008e-9 1.020e-9 3e-9 3.01e-9 4e-9}
set bent_values {0 0 0.35 0.63 0.7 0.7 0 0}
check clock_bent_rise {dict get [behav::clock_ramps $bent_times $bent_values 0.7 0.9e-9 2.9e-9] rise} 9e-12 1e-15
check clock_bent_delay {dict get [behav::clock_ramps $bent_times $bent_values 0.7 0.9e-9 2.9e-9] rise_delay} 99.5e-12 1e-15

# Swapped, missing and garbled input
check_error clock_inverted {behav::clock_ramps $clock_times [lmap value $clock_values { expr {0.7 - $value} }] 0.7 0.2e-9 2.2e-9} "*0 rises through 10*"
check_error clock_source_swapped {behav::clock_ramps $clock_times $clock_values 0.7 2.2e-9 0.2e-9} "*not after its rise*"
check_error clock_rise_before_source {behav::clock_ramps $clock_times $clock_values 0.7 0.23e-9 2.2e-9} "*0 rises*"
check_error clock_no_fall {behav::clock_ramps [lrange $clock_times 0 2000] [lrange $clock_values 0 2000] 0.7 0.2e-9 2.2e-9} "*0 falls*"
lassign [ramp_clock 224e-12 10e-12 1224e-12 5e-12] twice_times twice_values
check_error clock_two_rises {behav::clock_ramps $twice_times [lmap time $twice_times value $twice_values { expr {$time > 2e-9 ? 0.7 : $value} }] 0.7 0.2e-9 2.5e-9} "*2 rises*"
check_error clock_garbled {behav::clock_ramps $clock_times [lreplace $clock_values 5 5 x] 0.7 0.2e-9 2.2e-9} "*x*"
check_error clock_no_supply {behav::clock_ramps $clock_times $clock_values {} 0.2e-9 2.2e-9} "*not a finite number*"
