# Unit tests of the prescaler and select counter checks

source [file join [file dirname [info script]] .. scripts presc.tcl]
source [file join [file dirname [info script]] .. scripts selcnt.tcl]
set cases [file join [file dirname [info script]] cases]

# Prescaler sweep points

check presc_points {presc::points 2.5 5.0 5.7} {2.50 3.25 4.00 4.60 5.00 5.70}
check presc_points_need_low {presc::points 3.4 4.2 4.9} {3.40 4.00 4.20 4.60 4.90}
check presc_points_need_rounded_up {presc::points 3.0 4.7801 5.1} {3.00 3.50 4.00 4.60 4.79 5.10}
check presc_points_need_at_spec {presc::points 2.9 4.6 4.9} {2.90 3.45 4.00 4.60 4.90}
check presc_points_above_power {presc::points 4.2 5.0 6.0} {4.20 4.60 5.00 5.50 6.00}
check_error presc_points_inverted {presc::points 5.0 4.6 4.9} "*not below the top*"
check_error presc_points_garbled {presc::points 2.5 fast 5.7} "*\"fast\" is not a frequency*"

# Highest correct frequency, every lower one correct, in both orders

check presc_fmax_all {presc::fmax {2.5 {} 4.6 {} 5.7 {}}} 5.7
check presc_fmax_top_fails {presc::fmax {2.5 {} 4.6 {} 5.7 {7 input periods}}} 4.6
check presc_fmax_top_fails_reversed {presc::fmax {5.7 {7 input periods} 4.6 {} 2.5 {}}} 4.6
check presc_fmax_middle_fails {presc::fmax {2.5 {} 4.6 {9 input periods} 5.7 {}}} 2.5
check presc_fmax_middle_fails_reversed {presc::fmax {5.7 {} 4.6 {9 input periods} 2.5 {}}} 2.5
check presc_fmax_lowest_fails {presc::fmax {2.5 {3 output periods} 4.6 {}}} 0
check_error presc_fmax_empty {presc::fmax {}} "*pairs*"
check_error presc_fmax_odd {presc::fmax {2.5 {} 4.6}} "*pairs*"
check_error presc_fmax_garbled {presc::fmax {fast {}}} "*\"fast\" is not a frequency*"

# Divide ratio of one step: input rises every 100 ps, output rises every 800 ps

proc ramp {count period start} {
    set edges {}
    for {set k 0} {$k < $count} {incr k} { lappend edges [expr {$start + $k * $period}] }
    return $edges
}
set input [ramp 80 100e-12 50e-12]
check presc_step_by_8 {presc::check_step $input [ramp 10 800e-12 120e-12] 0 8e-9} {}
check presc_step_by_7 {presc::check_step $input [ramp 10 700e-12 120e-12] 0 4e-9} \
    {7 input periods in one output period; 7 input periods in one output period; 7 input periods in one output period; 7 input periods in one output period; 7 input periods in one output period}
check presc_step_by_9 {presc::check_step $input [ramp 8 900e-12 120e-12] 0 4e-9} \
    {9 input periods in one output period; 9 input periods in one output period; 9 input periods in one output period; 9 input periods in one output period}
check presc_step_short {presc::check_step $input [ramp 10 800e-12 120e-12] 0 3e-9} {3 output periods}
check presc_step_no_output {presc::check_step $input {} 0 8e-9} {0 output periods}
check presc_step_swapped {expr {[presc::check_step [ramp 10 800e-12 120e-12] $input 0 8e-9] ne ""}} 1
check_error presc_step_garbled {presc::check_step $input {120e-12 x} 0 8e-9} "*not a finite number*"
check_error presc_step_backwards {presc::check_step $input {920e-12 120e-12} 0 8e-9} "*go backwards*"

proc table_step {path} {
    set table [measure::read_table $path]
    set time [dict get $table time]
    set in_rises [measure::crossings $time [dict get $table v(clk)] 0.35 rise]
    set out_rises [measure::crossings $time [dict get $table v(out)] 0.35 rise]
    presc::check_step $in_rises $out_rises 0 8e-9
}
check presc_table_good {table_step [file join $cases presc_chirp.txt]} {}
check presc_table_slip {table_step [file join $cases presc_slip.txt]} {9 input periods in one output period}
check_error presc_table_missing {table_step [file join $cases presc_none.txt]} "*no such file*"
check_error presc_table_garbled {table_step [file join $cases table_text.txt]} "*not a finite number*"

# Select counter points and run length

check selcnt_points {selcnt::points 5.0} {3.5 4.6 5.0}
check selcnt_points_uneven {selcnt::points 4.93} {3.5 4.6 4.93}
check_error selcnt_points_low {selcnt::points 4.6} "*above 4.6 GHz*"
check_error selcnt_points_garbled {selcnt::points fast} "*above 4.6 GHz*"
check selcnt_cycles_18 {selcnt::cycles 18 1} 32
check selcnt_cycles_14 {selcnt::cycles 14 2} 42

# Select counter checks on made-up waveforms: a 200 ps clock, fb_p rising at 200k ps, inj_en at
# 740 ps, the first sel 10 ps after the fall at 900 ps and then every N cycles. Each sel pulse is
# released by the injected mux edge 5 ps after the clock's rise: selb rises 15 ps later and sel
# falls 35 ps after the injected edge. Edges cross mid-supply at the given times with 4 ps ramps.

# Piecewise-linear points from {time level} edges, starting at LEVEL
proc levels {edges stop level} {
    set points [list 0 $level]
    foreach edge [lsort -real -index 0 $edges] {
        lassign $edge time to
        lappend points [expr {$time - 2e-12}] $level [expr {$time + 2e-12}] $to
        set level $to
    }
    lappend points [expr {max($stop, [lindex $points end-1]) + 1e-12}] $level
    return $points
}

# Samples of piecewise-linear points at rising times
proc sample {points times} {
    set values {}
    set index 0
    foreach time $times {
        while {[lindex $points [expr {$index + 2}]] < $time} { incr index 2 }
        lassign [lrange $points $index [expr {$index + 3}]] t0 v0 t1 v1
        lappend values [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $values
}

# Table with sel rising at SEL_RISES. RELEASE_SHIFTS moves each pulse's release (selb rising and
# sel falling) and SELB_SHIFTS each selb fall; MUX_EXTRA adds {time level} edges on mux_p.
proc counter_table {sel_rises {release_shifts {}} {selb_shifts {}} {mux_extra {}} {stop 7.2e-9}} {
    set fb {}
    set mux $mux_extra
    for {set k 0} {$k * 200e-12 < $stop} {incr k} {
        set rise [expr {$k * 200e-12}]
        lappend fb [list $rise 0.7] [list [expr {$rise + 100e-12}] 0]
        lappend mux [list [expr {$rise + 5e-12}] 0.7] [list [expr {$rise + 105e-12}] 0]
    }
    set sel {}
    set selb {}
    foreach rise $sel_rises i [lsearch -all $sel_rises *] {
        set release [lindex [concat $release_shifts [lrepeat [llength $sel_rises] 0]] $i]
        set early [lindex [concat $selb_shifts [lrepeat [llength $sel_rises] 0]] $i]
        set injected [expr {ceil(($rise + 1e-13) / 200e-12) * 200e-12 + 5e-12}]
        lappend sel [list $rise 0.7] [list [expr {$injected + 35e-12 + $release}] 0]
        lappend selb [list [expr {$rise + 10e-12 + $early}] 0] [list [expr {$injected + 15e-12 + $release}] 0.7]
    }
    set times {}
    for {set k 0} {$k * 1e-12 <= $stop} {incr k} { lappend times [expr {$k * 1e-12}] }
    set table [dict create names {time v(fb_p) v(mux_p) v(sel) v(selb)} time $times]
    dict set table v(fb_p) [sample [levels $fb $stop 0] $times]
    dict set table v(mux_p) [sample [levels $mux $stop 0] $times]
    dict set table v(sel) [sample [levels $sel $stop 0] $times]
    dict set table v(selb) [sample [levels $selb $stop 0.7] $times]
    return $table
}

set good [counter_table {910e-12 3710e-12 6510e-12}]
check selcnt_good {lindex [selcnt::check $good 14 1 200e-12 740e-12 0.7] 0} {}
check selcnt_release {lindex [selcnt::check $good 14 1 200e-12 740e-12 0.7] 1} {35e-12 35e-12} 1e-13
check selcnt_n_13 {lindex [selcnt::check $good 13 1 200e-12 740e-12 0.7] 0} \
    {{N 13: 14 clock cycles before sel at 3710.0 ps} {N 13: 14 clock cycles before sel at 6510.0 ps}}
check selcnt_n_15 {lindex [selcnt::check $good 15 1 200e-12 740e-12 0.7] 0} {{N 15: 28 clock cycles before sel at 6510.0 ps}}
check selcnt_long_count {lindex [selcnt::check [counter_table {910e-12 3710e-12 6710e-12}] 14 1 200e-12 740e-12 0.7] 0} \
    {{N 14: 15 clock cycles before sel at 6710.0 ps}}
check selcnt_short_count {lindex [selcnt::check [counter_table {910e-12 3710e-12 6310e-12}] 14 1 200e-12 740e-12 0.7] 0} \
    {{N 14: 13 clock cycles before sel at 6310.0 ps}}
check selcnt_too_few {lindex [selcnt::check [counter_table {910e-12}] 14 1 200e-12 740e-12 0.7] 0} \
    {{N 14: 1 sel pulses, 2 wanted}}
check selcnt_two_periods_few {lindex [selcnt::check [counter_table {910e-12 3710e-12}] 14 2 200e-12 740e-12 0.7] 0} \
    {{N 14: 2 sel pulses, 3 wanted}}
check selcnt_two_periods_cut {lindex [selcnt::check [counter_table {910e-12 3710e-12 6510e-12} {} {} {} 6.55e-9] 14 2 200e-12 740e-12 0.7] 0} \
    {{N 14: only 1 complete sel pulses, 2 wanted}}
check selcnt_start_repeats {lindex [selcnt::check [counter_table {910e-12 1110e-12 1310e-12 4110e-12 6910e-12} {} {} {} 7.4e-9] 14 1 200e-12 740e-12 0.7] 0} {}
check selcnt_start_repeats_count {lindex [selcnt::check [counter_table {910e-12 1110e-12 1310e-12 4310e-12 6910e-12} {} {} {} 7.4e-9] 14 1 200e-12 740e-12 0.7] 0} \
    {{N 14: 15 clock cycles before sel at 4310.0 ps} {N 14: 13 clock cycles before sel at 6910.0 ps}}
check selcnt_never_settles {lindex [selcnt::check [counter_table [ramp 33 200e-12 910e-12]] 14 1 200e-12 740e-12 0.7] 0} \
    {{N 14: sel never settles to one pulse a reference period}}
check selcnt_late_start {lindex [selcnt::check [counter_table {1310e-12 4110e-12 6910e-12} {} {} {} 7.4e-9] 14 1 200e-12 740e-12 0.7] 0} \
    {{N 14: first sel not within two falling edges after inj_en}}
check selcnt_release_before_injection {lindex [selcnt::check [counter_table {910e-12 3710e-12 6510e-12} {0 -40e-12 0}] 14 1 200e-12 740e-12 0.7] 0} \
    {{N 14: release at 3710.0 ps not after the injected edge with selb first}}
check selcnt_held {lindex [selcnt::check [counter_table {910e-12 3710e-12 6510e-12} {0 0 80e-12}] 14 1 200e-12 740e-12 0.7] 0} \
    {{N 14: sel at 6510.0 ps held over half a period past the injected edge}}
check selcnt_selb_late {lindex [selcnt::check [counter_table {910e-12 3710e-12 6510e-12} {} {0 85e-12 0}] 14 1 200e-12 740e-12 0.7] 0} \
    {{N 14: selb at 3710.0 ps does not fall between sel rising and the would-be edge}}
check selcnt_first_selb_late {lindex [selcnt::check [counter_table {910e-12 3710e-12 6510e-12} {} {85e-12}] 14 1 200e-12 740e-12 0.7] 0} \
    {{N 14: first selb falls after the would-be edge}}
check selcnt_runt {lindex [selcnt::check [counter_table {910e-12 3710e-12 6510e-12} {} {} {{2150e-12 0.7} {2180e-12 0}}] 14 1 200e-12 740e-12 0.7] 0} \
    {{N 14: mux_p pulse of 45.0 ps at 2105.0 ps}}
check selcnt_cut {lindex [selcnt::check [counter_table {910e-12 3710e-12 6510e-12} {} {} {} 3.75e-9] 14 1 200e-12 740e-12 0.7] 0} \
    {{N 14: only 0 complete sel pulses, 1 wanted}}
check_error selcnt_missing_column {selcnt::check [dict remove $good v(selb)] 14 1 200e-12 740e-12 0.7} "*no column v(selb)*"
check_error selcnt_garbled {selcnt::check [dict replace $good v(sel) [lreplace [dict get $good v(sel)] 5 5 x]] 14 1 200e-12 740e-12 0.7} \
    "*not a finite number*"

# Device count of the cell

check selcnt_devices {selcnt::devices [file join $cases selcnt_netlist.sp]} 3
check_error selcnt_devices_missing {selcnt::devices [file join $cases selcnt_none.sp]} "*no such file*"
check_error selcnt_devices_no_cell {selcnt::devices [file join $cases circuit_good.sp]} "*no selcnt devices*"

# sim::fail exits, which would end the test run; the decks need no kit here
proc sim::fail {message} { error "bench failed: $message" }
proc sim::header {} { return "* header" }
proc sim::cells {names} { return "* cells $names" }

# Prescaler sweep range: 3.47 GHz down to 3.4, and 4.7801 GHz plus 5% up to 5.1; a need below
# 4.6 GHz takes 4.6 plus 5%
check presc_range {presc::range 3.47e9 4.7801e9} {3.4 4.7801 5.1} 1e-12
check presc_range_low_need {presc::range 2.51e9 4.2e9} {2.5 4.2 4.9} 1e-12
check_error presc_range_garbled {presc::range 3.47e9 {}} "*\"\" is not a frequency*"
check_error presc_range_negative {presc::range -3.47e9 4.7e9} "*\"-3.47e9\" is not a frequency*"

# Power from the average supply current over the 4 GHz step
check presc_power {presc::power "isupply = -2.345e-05\nsim_end_marker" 0.7} 16.415e-6 1e-12
check presc_power_high_vdd {presc::power "isupply = -2.345e-05\nsim_end_marker" 0.77} 18.0565e-6 1e-12
check_error presc_power_missing {presc::power "sim_end_marker" 0.7} "*no value for isupply*"
check_error presc_power_vdd {presc::power "isupply = -2.345e-05" {}} "*vdd \"\" is not a supply*"

# Chirp steps: 50 ps, 16 settling periods at the first frequency, then 40 periods a step; the power
# is measured over the 4 GHz step only
lassign [presc::deck {4.0 5.0} 0.7] text steps
check presc_deck_steps {concat {*}$steps} {4.0 4.05e-9 14.05e-9 5.0 14.05e-9 22.05e-9} 1e-18
check presc_deck_power_step {lrange [regexp -all -inline -line {^meas tran isupply avg i\(vdd\) from=(\S+) to=(\S+)$} $text] 1 end} \
    {4.05e-9 14.05e-9} 1e-18
check presc_deck_release {lrange [regexp -inline {vrst rstb 0 pwl\(0 0 (\S+) 0 (\S+) \{vdd\}\)} $text] 1 end} {550e-12 570e-12} 1e-18
check presc_deck_no_power_step {regexp -all {isupply} [lindex [presc::deck {3.0 5.0} 0.7] 0]} 0

# Select counter sweep top, first fault and figures
check selcnt_top {selcnt::top 4.7801} 5.1 1e-12
check selcnt_top_low_need {selcnt::top 4.2} 4.9 1e-12
check_error selcnt_top_garbled {selcnt::top 4.7e9x} "*not a frequency*"

set visited {}
proc counter_run {limit ghz} {
    lappend ::visited $ghz
    if {$ghz > $limit} { return [list "N 14: fault at $ghz GHz"] }
    return {}
}
check selcnt_sweep_all {selcnt::sweep {3.5 4.6 5.0} {counter_run 6}} 5.0
check selcnt_sweep_top_fails {selcnt::sweep {3.5 4.6 5.0} {counter_run 4.8}} 4.6
set visited {}
check selcnt_sweep_first_fails {selcnt::sweep {3.5 4.6 5.0} {counter_run 3}} 0
check selcnt_sweep_stops {set visited} 3.5
check selcnt_sweep_later_pass {selcnt::sweep {3.5 4.6 5.0} {apply {{ghz} { expr {$ghz == 4.6 ? "fault" : ""} }}}} 3.5

check selcnt_power {selcnt::power {-1e-5 -3e-5} 0.7} 14e-6 1e-15
check selcnt_power_sign {selcnt::power {1e-5 -3e-5} 0.7} 14e-6 1e-15
check_error selcnt_power_none {selcnt::power {} 0.7} "*no currents*"
check_error selcnt_power_garbled {selcnt::power {-1e-5 x} 0.7} "*not a finite number*"
check selcnt_release {selcnt::release {35e-12 41e-12 38e-12}} 41e-12 1e-18
check selcnt_release_reversed {selcnt::release {38e-12 41e-12 35e-12}} 41e-12 1e-18
check selcnt_release_negative {selcnt::release {-5e-12 -2e-12}} -2e-12 1e-18
check_error selcnt_release_none {selcnt::release {}} "*no release delays*"
check_error selcnt_release_garbled {selcnt::release {35e-12 {}}} "*not a finite number*"
