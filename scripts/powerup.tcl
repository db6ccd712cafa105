# Mux, delay line and squaring gates from power-up, sel low throughout and no initial condition
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval powerup {}

# Longest run of whole periods (rising zero crossings of diff) whose swing passes the limit both ways
proc powerup::good_periods {times values limit} {
    if {![string is double -strict $limit] || !($limit > 0 && $limit < Inf)} {
        error "powerup: the swing limit \"$limit\" is not a positive number"
    }
    set rises [measure::crossings $times $values 0 rise]
    set best 0
    set run 0
    set index 0
    set count [llength $times]
    for {set k 1} {$k < [llength $rises]} {incr k} {
        set start [lindex $rises [expr {$k - 1}]]
        set end [lindex $rises $k]
        set high -Inf
        set low Inf
        while {$index < $count && [lindex $times $index] < $start} { incr index }
        set scan $index
        while {$scan < $count && [lindex $times $scan] <= $end} {
            set value [lindex $values $scan]
            if {$value > $high} { set high $value }
            if {$value < $low} { set low $value }
            incr scan
        }
        if {$high > $limit && $low < -$limit} {
            incr run
            if {$run > $best} { set best $run }
        } else {
            set run 0
        }
    }
    return $best
}

# The bench runs only when this script is run, not when a test sources it
if {![info exists ::argv0] || [file normalize [info script]] ne [file normalize $::argv0]} return

set folder [sim::folder powerup]
set vdd [sim::param vdd]

# vctrl rises with the supply to the fast end of the fine range, as vpreset would
set vctrl_end 0.45
set ramp 100e-12
set swing_share 0.8
set periods_needed 10

# Run length by count: ramp, a start-up allowance and 16 periods of the slowest band
set slowest_period 500e-12
set stop [expr {$ramp + 16 * $slowest_period}]

proc deck {band} {
    global vdd ramp vctrl_end stop
    set lines [list "* power-up, band $band" [sim::header] [sim::cells {dlstage capbank injmux sq}] [sim::parents dline]]
    lappend lines ".options method=trap rshunt=1e12"
    lappend lines "vsupply vdd 0 pwl(0 0 $ramp {vdd})" "vground vss 0 0"
    lappend lines "vctl vctrl 0 pwl(0 0 $ramp $vctrl_end)"
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "rband$bit b$bit [expr {($band >> $bit) & 1 ? {vdd} : {vss}}] {200*rpass}"
    }

    # sel held low and selb high by their drivers, ref low and refb high
    foreach {out in} {sel vdd selb vss ref vdd refb vss} {
        lappend lines "Ndrive_${out}_up $out $in vdd vdd pmos_lvt l=20n nfin=4"
        lappend lines "Ndrive_${out}_dn $out $in vss vss nmos_lvt l=20n nfin=4"
    }

    lappend lines "xmux vdd vss fb_p fb_n ref refb sel selb mux_p mux_n injmux"
    lappend lines "xline vdd vss mux_p mux_n ring_p ring_n vctrl b0 b1 b2 b3 b4 dline"
    lappend lines "xsq vdd vss ring_p ring_n fb_p fb_n sq"

    # output buffer and prescaler inputs on the ring nodes, PFD and counter inputs on fb_p
    foreach {name net pfins nfins} {out ring_p 2 2 pre ring_n 2 2 pfd fb_p 2 2 cnt fb_p 2 1} {
        lappend lines "Nload_${name}_up load_$name $net vdd vdd pmos_lvt l=20n nfin=$pfins"
        lappend lines "Nload_${name}_dn load_$name $net vss vss nmos_lvt l=20n nfin=$nfins"
        lappend lines "cw_load_$name load_$name vss {cwire*cpass}"
    }
    foreach net {sel selb ref refb mux_p mux_n ring_p ring_n fb_p fb_n} {
        lappend lines "cw_$net $net vss {cwire*cpass}"
    }

    lappend lines ".save v(ring_p) v(ring_n) v(mux_p) v(mux_n)"
    lappend lines ".control" "set wr_singlescale" "set wr_vecnames" "tran 1p $stop 0 2p"
    lappend lines "let diff = v(ring_p) - v(ring_n)" "let common = (v(ring_p) + v(ring_n)) / 2"
    lappend lines "wrdata powerup$band.txt diff common" [sim::end_marker] ".endc" ".end"
    return [join $lines \n]
}

set osc 1
foreach band {0 31} {
    sim::run powerup$band [deck $band]
    set table [measure::read_table [file join $folder powerup$band.txt]]
    set times [dict get $table time]
    set diff [dict get $table diff]
    set common [dict get $table common]
    set periods [powerup::good_periods $times $diff [expr {$swing_share * $vdd}]]
    if {$periods < $periods_needed} { set osc 0 }

    # Where it sits at the end, for the report on stderr only
    set last_diff [lindex $diff end]
    set last_common [lindex $common end]
    puts stderr [format "powerup band %d: %d good periods, at the end diff %.3f V, common %.3f V" \
        $band $periods $last_diff $last_common]
}

sim::figure osc $osc
sim::figure cpu_s [sim::cpu_s]
