# Prescaler through a real driver, from the lowest band up past the fastest band the search visits
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] ring.tcl]

namespace eval presc {
    # Each step holds 40 input periods, so four whole output periods fit whatever the phase
    variable step_periods 40
    variable settle_periods 16
    variable reset_periods 2
    variable checked_periods 4
    variable edge 18e-12
    variable power_ghz 4.0
}

# Sweep in GHz: the lowest band, 4.0 for the power figure, 4.6 for the specification, the need
# and the top, with points between them at most 0.8 GHz apart
proc presc::points {low_ghz need_ghz top_ghz} {
    foreach value [list $low_ghz $need_ghz $top_ghz] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "presc::points: \"$value\" is not a frequency"
        }
    }
    if {$low_ghz >= $top_ghz} { error "presc::points: lowest point $low_ghz GHz is not below the top $top_ghz GHz" }
    variable power_ghz
    set fixed [list $low_ghz $top_ghz]
    foreach extra [list $power_ghz 4.6 [expr {ceil($need_ghz * 100.0) / 100.0}]] {
        if {$extra > $low_ghz && $extra < $top_ghz} { lappend fixed $extra }
    }
    set fixed [lsort -real -unique [lmap value $fixed { format %.2f $value }]]
    set points {}
    foreach from [lrange $fixed 0 end-1] to [lrange $fixed 1 end] {
        set count [expr {int(ceil(($to - $from) / 0.8 - 1e-9))}]
        for {set i 0} {$i < $count} {incr i} {
            lappend points [format %.2f [expr {$from + $i * ($to - $from) / $count}]]
        }
    }
    lappend points [lindex $fixed end]
    return $points
}

# Sweep range in GHz from the lowest band's frequency and the need (Hz): the lowest band rounded
# down to 0.1 GHz, and 5% above the need or 4.6 GHz, whichever is higher, rounded up to 0.1 GHz.
# The stated drift after lock (2% of supply) moves the ring by about 2%. Returns {low need top}.
proc presc::range {flow fneed} {
    foreach value [list $flow $fneed] {
        if {![string is double -strict $value] || !($value > 0 && $value < Inf)} {
            error "presc::range: \"$value\" is not a frequency"
        }
    }
    set low_ghz [expr {floor($flow / 1e8) / 10.0}]
    set need_ghz [expr {$fneed / 1e9}]
    set top_ghz [expr {ceil(max(4.6, $need_ghz) * 1.05 * 10.0) / 10.0}]
    return [list $low_ghz $need_ghz $top_ghz]
}

# Supply power from the average current of the vdd source over the power step
proc presc::power {log vdd} {
    set current [sim::meas $log isupply]
    if {![string is double -strict $vdd] || !($vdd > 0)} { error "presc::power: vdd \"$vdd\" is not a supply" }
    return [expr {abs($current) * $vdd}]
}

# Highest frequency whose result and every lower one's are correct, from {ghz fault ...};
# an empty fault is a pass. 0 when the lowest fails.
proc presc::fmax {results} {
    if {[llength $results] == 0 || [llength $results] % 2} { error "presc::fmax: results must be frequency and fault pairs, got \"$results\"" }
    set pairs {}
    foreach {ghz fault} $results {
        if {![string is double -strict $ghz]} { error "presc::fmax: \"$ghz\" is not a frequency" }
        lappend pairs [list $ghz $fault]
    }
    set best 0
    foreach pair [lsort -real -index 0 $pairs] {
        lassign $pair ghz fault
        if {$fault ne ""} break
        set best $ghz
    }
    return $best
}

proc presc::count_between {edges t0 t1} {
    set total 0
    foreach edge $edges { if {$edge > $t0 && $edge <= $t1} { incr total } }
    return $total
}

# Faults of one step: too few whole output periods inside it, or one that is not 8 input periods
proc presc::check_step {in_rises out_rises t0 t1} {
    variable checked_periods
    measure::require_increasing check_step "input rises" $in_rises
    measure::require_increasing check_step "output rises" $out_rises
    set inside [lmap edge $out_rises { if {$edge < $t0 || $edge >= $t1} continue; set edge }]
    if {[llength $inside] < $checked_periods + 1} {
        return "[expr {max([llength $inside] - 1, 0)}] output periods"
    }
    set faults {}
    foreach r0 [lrange $inside 0 end-1] r1 [lrange $inside 1 end] {
        set count [count_between $in_rises $r0 $r1]
        if {$count != 8} { lappend faults "$count input periods in one output period" }
    }
    return [join $faults {; }]
}

# Deck of one chirp: reset and settling periods at the first frequency, then one step per frequency.
# Returns the deck and {ghz start end} of each step.
proc presc::deck {ghz_list vdd} {
    variable step_periods
    variable settle_periods
    variable reset_periods
    variable edge
    variable power_ghz
    set points [list 0 0]
    set t 50e-12
    set steps {}
    set first [expr {1e-9 / [lindex $ghz_list 0]}]
    set release [expr {$t + $reset_periods * $first}]
    set segments [concat [list [list settle [lindex $ghz_list 0] $settle_periods]] \
        [lmap ghz $ghz_list { list step $ghz $step_periods }]]
    foreach segment $segments {
        lassign $segment kind ghz count
        set period [expr {1e-9 / $ghz}]
        set start $t
        for {set k 0} {$k < $count} {incr k} {
            lappend points $t 0 [expr {$t + $edge}] $vdd \
                [expr {$t + $period / 2}] $vdd [expr {$t + $period / 2 + $edge}] 0
            set t [expr {$t + $period}]
        }
        if {$kind eq "step"} { lappend steps [list $ghz $start $t] }
    }
    set stop [expr {$t + 20e-12}]

    set lines [list "* prescaler chirp from [lindex $ghz_list 0] GHz" [sim::header] [sim::cells presc]]
    lappend lines ".options method=trap rshunt=1e9" "vdd vdd 0 {vdd}" "vdrive vdrive 0 {vdd}" "vload vload 0 {vdd}"
    set pwl "vsrc src 0 pwl("
    foreach {time value} $points { append pwl "\n+ [format %.6e $time] $value" }
    lappend lines "$pwl )"
    lappend lines "vrst rstb 0 pwl(0 0 $release 0 [expr {$release + 20e-12}] {vdd})"

    # driver: unit inverter behind the source resistance
    lappend lines "rsrc src drive {200*rpass}" "cw_drive drive 0 {cwire*cpass}"
    lappend lines "Ndrive_up clk drive vdrive vdrive pmos_lvt l=20n nfin=2" "Ndrive_dn clk drive 0 0 nmos_lvt l=20n nfin=2"
    lappend lines "cw_clk clk 0 {cwire*cpass}"
    lappend lines "xpresc vdd 0 clk rstb out presc"

    # monitor input as the load
    lappend lines "Nload_up load out vload vload pmos_lvt l=20n nfin=2" "Nload_dn load out 0 0 nmos_lvt l=20n nfin=2"
    lappend lines "cw_out out 0 {cwire*cpass}" "cw_load load 0 {cwire*cpass}"

    # A 5 ps largest step lost output edges and read as false failures. 2 ps gave the same
    # result as 1 ps at every step from 3 to 12 GHz at ss and at ff, in half the time.
    lappend lines ".save v(clk) v(out) i(vdd)" ".control" "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran 2p $stop 0 2p"
    foreach step $steps {
        lassign $step ghz t0 t1
        if {$ghz == $power_ghz} { lappend lines "meas tran isupply avg i(vdd) from=$t0 to=$t1" }
    }
    lappend lines "wrdata chirp.txt v(clk) v(out)" [sim::end_marker] ".endc" ".end"
    return [list [join $lines \n] $steps]
}

# The bench runs only when this script is run, not when a test sources it
if {![info exists ::argv0] || [file normalize [info script]] ne [file normalize $::argv0]} return

set folder [sim::folder presc]
set vdd [sim::param vdd]

# Frequency to reach. The search tries bits from the top down until one is kept, and every later
# trial only adds capacitance to the kept code, so its fastest visit is the first kept trial (band 0
# when none is kept). N = 18 has the highest threshold, so it keeps last and visits the fastest band
# of N = 14 to 18. Only that part of its search is run.
set vpreset [ring::vpreset]
lassign [ring::walk [list ring::probe $vpreset 18] 18 250e6 0] first visited
lassign [ring::fastest $visited] fast_band fneed
set flow [ring::frequency 31 $vpreset 18]

# The top of the sweep caps fmax_ghz
lassign [presc::range $flow $fneed] low_ghz need_ghz top_ghz
set frequencies [presc::points $low_ghz $need_ghz $top_ghz]

lassign [presc::deck $frequencies $vdd] text steps
set log [sim::run presc_chirp $text]
set table [measure::read_table [file join $folder chirp.txt]]
set time [dict get $table time]
set in_rises [measure::crossings $time [dict get $table v(clk)] [expr {$vdd / 2}] rise]
set out_rises [measure::crossings $time [dict get $table v(out)] [expr {$vdd / 2}] rise]
set results {}
set power ""
foreach step $steps {
    lassign $step ghz t0 t1
    set fault [presc::check_step $in_rises $out_rises $t0 $t1]
    if {$fault ne ""} { puts stderr "presc at $ghz GHz: $fault" }
    lappend results $ghz $fault
    if {$ghz == $presc::power_ghz} { set power [presc::power $log $vdd] }
}

set fmax [presc::fmax $results]
# A prescaler that fails even at the lowest point is the circuit's failure, not the bench's, so it
# prints an fmax of 0 and its row fails
if {$fmax == 0} { puts stderr "presc: the prescaler does not divide by 8 at [lindex $frequencies 0] GHz" }
puts stderr "presc sweep in GHz: $frequencies"
sim::figure vpreset_v [format %.4f $vpreset]
sim::figure fast_band $fast_band
sim::figure flow_ghz [format %.4f [expr {$flow / 1e9}]]
sim::figure fneed_ghz [format %.4f $need_ghz]
sim::figure fmax_ghz $fmax
if {$power ne ""} { sim::figure power_uw [format %.2f [expr {$power * 1e6}]] }
sim::figure cpu_s [sim::cpu_s]
