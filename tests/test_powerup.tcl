# Unit tests of the power-up bench's oscillation count

source [file join [file dirname [info script]] .. scripts powerup.tcl]

# Triangle diff with a period of 200 ps: trough k at k * 200 ps, peak k 100 ps later. The period from
# the rising zero crossing k to k + 1 holds peak k and trough k + 1.
proc swing {peaks troughs} {
    set times {}
    set values {}
    foreach peak $peaks trough $troughs k [lsearch -all $troughs *] {
        lappend times [expr {$k * 200e-12}] [expr {$k * 200e-12 + 100e-12}]
        lappend values [expr {-$trough}] $peak
    }
    return [list [lrange $times 0 end-1] [lrange $values 0 end-1]]
}
proc periods {peaks troughs limit} {
    lassign [swing $peaks $troughs] times values
    powerup::good_periods $times $values $limit
}

# Full swing: 13 rising crossings, 12 periods
check powerup_full {periods [lrepeat 14 0.65] [lrepeat 14 0.65] 0.56} 12
check powerup_growing {periods {0.1 0.2 0.3 0.4 0.5 0.6 0.62 0.64 0.66 0.68 0.7} {0.1 0.2 0.3 0.4 0.5 0.6 0.62 0.64 0.66 0.68 0.7} 0.56} 4
check powerup_half_limit {periods {0.1 0.2 0.3 0.4 0.5 0.6 0.62 0.64 0.66 0.68 0.7} {0.1 0.2 0.3 0.4 0.5 0.6 0.62 0.64 0.66 0.68 0.7} 0.28} 7

# Longest run of good periods, long run first (5 and 1) and last (1 and 5); a short swing spoils
# the periods on both sides of it
set long_first {0.65 0.65 0.65 0.65 0.65 0.65 0.3 0.65 0.65 0.65}
set long_last {0.65 0.65 0.3 0.65 0.65 0.65 0.65 0.65 0.65 0.65}
check powerup_long_first {periods $long_first $long_first 0.56} 5
check powerup_long_last {periods $long_last $long_last 0.56} 5

# Swing past the limit one way only
check powerup_high_only {periods [lrepeat 14 0.9] [lrepeat 14 0.3] 0.56} 0
check powerup_low_only {periods [lrepeat 14 0.3] [lrepeat 14 0.9] 0.56} 0
check powerup_one_trough_short {periods [lrepeat 14 0.65] [lreplace [lrepeat 14 0.65] 6 6 0.5] 0.56} 6
check powerup_still {powerup::good_periods {0 1e-9 2e-9} {0.7 0.7 0.7} 0.56} 0

# Bad inputs
check_error powerup_limit_garbled {periods [lrepeat 4 0.65] [lrepeat 4 0.65] abc} "*swing limit \"abc\"*"
check_error powerup_limit_negative {periods [lrepeat 4 0.65] [lrepeat 4 0.65] -0.56} "*not a positive number*"
check_error powerup_lengths {powerup::good_periods {0 1e-9 2e-9} {0.7 -0.7} 0.56} "*3 times but 2 values*"
check_error powerup_garbled {powerup::good_periods {0 1e-9 2e-9} {0.7 x -0.7} 0.56} "*not a finite number*"
