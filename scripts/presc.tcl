# Prescaler swept in input frequency through a real driver, divide by 8 checked at each step
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]

set folder [sim::folder presc]
set vdd [sim::param vdd]

# Sweep by count: 2.5 GHz upward in 0.1 GHz steps. The top of the sweep caps fmax_ghz,
# and it sits above the fastest band of the ring at every corner.
set low_ghz 2.5
set step_ghz 0.1
set steps 50
set frequencies {}
for {set i 0} {$i <= $steps} {incr i} { lappend frequencies [format %.1f [expr {$low_ghz + $i * $step_ghz}]] }
set power_ghz 4.0

# Each run is a chirp over a share of the list. A step holds 56 input periods,
# so six whole output periods always fit inside it whatever the output phase.
set step_periods 56
set lead_periods 24
set reset_periods 2
set checked_periods 6
set per_run 13
set edge 18e-12

# Deck of one chirp: reset and lead-in at the first frequency, then one step per frequency
proc deck {ghz_list} {
    global vdd step_periods lead_periods reset_periods edge power_ghz
    set points [list 0 0]
    set t 50e-12
    set steps {}
    set first [expr {1e-9 / [lindex $ghz_list 0]}]
    set release [expr {$t + $reset_periods * $first}]
    set segments [concat [list [list lead [lindex $ghz_list 0] $lead_periods]] \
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

    lappend lines ".save v(clk) v(out) i(vdd)" ".control" "set wr_singlescale" "set wr_vecnames"
    lappend lines "tran 1p $stop 0 1p"
    foreach step $steps {
        lassign $step ghz t0 t1
        if {$ghz == $power_ghz} { lappend lines "meas tran isupply avg i(vdd) from=$t0 to=$t1" }
    }
    lappend lines "wrdata chirp.txt v(clk) v(out)" [sim::end_marker] ".endc" ".end"
    return [list [join $lines \n] $steps]
}

proc count_between {edges t0 t1} {
    set total 0
    foreach edge $edges { if {$edge > $t0 && $edge <= $t1} { incr total } }
    return $total
}

# Faults of one step: fewer than six whole output periods inside it, or one that is not 8 input periods
proc check_step {in_rises out_rises t0 t1} {
    global checked_periods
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

set fmax 0
set power ""
set failed 0
for {set first 0} {$first < [llength $frequencies] && !$failed} {incr first $per_run} {
    set chunk [lrange $frequencies $first [expr {$first + $per_run - 1}]]
    lassign [deck $chunk] text steps
    set log [sim::run presc_[lindex $chunk 0] $text]
    set table [measure::read_table [file join $folder chirp.txt]]
    set time [dict get $table time]
    set in_rises [measure::crossings $time [dict get $table v(clk)] [expr {$vdd / 2}] rise]
    set out_rises [measure::crossings $time [dict get $table v(out)] [expr {$vdd / 2}] rise]
    foreach step $steps {
        lassign $step ghz t0 t1
        set fault [check_step $in_rises $out_rises $t0 $t1]
        if {$fault ne ""} {
            puts stderr "presc at $ghz GHz: $fault"
            set failed 1
            break
        }
        set fmax $ghz
        if {$ghz == $power_ghz} { set power [expr {abs([sim::meas $log isupply]) * $vdd}] }
    }
}

if {$fmax == 0} { sim::fail "the prescaler does not divide by 8 at $low_ghz GHz" }
sim::figure fmax_ghz $fmax
if {$power ne ""} { sim::figure power_uw [format %.2f [expr {$power * 1e6}]] }
sim::figure cpu_s [sim::cpu_s]
