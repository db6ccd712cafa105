# Phase detector and charge pump bench: PFD, pump, filter and bias driven by real edges at 250 MHz
source [file join [file dirname [info script]] sim.tcl]

set folder [sim::folder pump]
set vdd [sim::param vdd]
set tref 4e-9
set tout 250e-12
set edge 18e-12
set first 1e-9

# Runs by count: two reference cycles, figures from the last one
set cycles 2
set window_start [expr {$first + ($cycles - 1) * $tref - 0.5e-9}]
set window_stop [expr {$window_start + $tref}]
set offset_large 200e-12
set bisection_steps 8

# vctrl is held in the middle of the fine range, so every run measures the pump at the same level
set vstart [expr {0.45 * $vdd / 0.7}]

proc levels {value} {
    global vdd
    set lines {}
    for {set bit 0} {$bit < 5} {incr bit} {
        lappend lines "vt$bit t$bit 0 [expr {($value >> $bit) & 1 ? $vdd : 0}]"
    }
    return [join $lines \n]
}

# One deck: ref edges at first + k tref, the fb ring clock at 4 GHz with one rising edge offset from each ref edge
proc deck {title offset trim stop step} {
    global vdd tref tout edge first vstart
    set lines [list "* $title" [sim::header] [sim::cells {pfd cp lf bias}]]
    lappend lines ".options method=trap rshunt=1e10" "vdd vdd 0 {vdd}" "vgate_supply vddg 0 {vdd}"

    # drivers behind 200 ohm with real edges
    lappend lines "vref_src ref_src 0 pulse(0 {vdd} [expr {$first - $edge / 2}] $edge $edge [expr {$tref / 2 - $edge}] $tref)"
    lappend lines "rref ref_src ref {200*rpass}"
    set fb_first [expr {$first + $offset - $tout * 2}]
    lappend lines "vfb_src fb_src 0 pulse(0 {vdd} [expr {$fb_first - $edge / 2}] $edge $edge [expr {$tout / 2 - $edge}] $tout)"
    lappend lines "rfb fb_src fb {200*rpass}"

    # gate stand-in: an inverter behind 200 ohm, high from 100 ps before to 100 ps after each fb compare edge
    set points "0 {vdd}"
    for {set cycle 0} {$cycle * $tref < $stop} {incr cycle} {
        set centre [expr {$first + $cycle * $tref + $offset}]
        foreach {time level} [list [expr {$centre - 110e-12}] {vdd} [expr {$centre - 92e-12}] 0 \
                                   [expr {$centre + 90e-12}] 0 [expr {$centre + 108e-12}] {vdd}] {
            append points " $time $level"
        }
    }
    lappend lines "vgate_src gate_src 0 pwl($points)" "rgate gate_src gate_in {200*rpass}"
    lappend lines "Ngate_p gate gate_in vddg vddg pmos_lvt l=20n nfin=2" "Ngate_n gate gate_in 0 0 nmos_lvt l=20n nfin=2"

    # controls: en low for the first 0.4 ns clears the flops, whose operating point can sit between states
    lappend lines "ven en 0 pwl(0 0 0.4n 0 0.42n {vdd})" "venb enb 0 0" [levels [expr {$trim & 31}]]
    lappend lines "vpre preset 0 0" "vpreb presetb 0 {vdd}" "vhold vctrl 0 $vstart"

    # blocks; vsense carries the pump's output current into the filter
    lappend lines "xpfd vdd 0 ref fb gate en up upb dn dnb early pfd"
    lappend lines "xcp vdd 0 up upb dn dnb pump_out ibias t0 t1 t2 t3 t4 cp"
    lappend lines "vsense pump_out vctrl 0"
    lappend lines "xlf vdd 0 vctrl vpreset preset presetb lf"
    lappend lines "xbias vdd 0 enb ibias vpreset bias"

    # early feeds a logic input
    lappend lines "Nlogic_p early_l early vdd vdd pmos_rvt l=20n nfin=3" "Nlogic_n early_l early 0 0 nmos_rvt l=20n nfin=3"
    foreach net {ref fb gate gate_in up upb dn dnb early early_l ibias pump_out vpreset} {
        lappend lines "cw_$net $net 0 {cwire*cpass}"
    }
    return [join $lines \n]
}

proc control {stop step measures} {
    return [join [list ".control" "tran $step $stop 0 $step" {*}$measures [sim::end_marker] ".endc" ".end"] \n]
}

set runs 0
proc charge_run {name offset trim} {
    global window_start window_stop first tref cycles vdd
    set stop [expr {$first + $cycles * $tref}]
    set half [expr {$vdd / 2}]
    set measures [list \
        "meas tran charge integ i(vsense) from=$window_start to=$window_stop" \
        "meas tran supply avg i(vdd) from=$window_start to=$window_stop" \
        "meas tran up_rise when v(up)=$half rise=1 td=$window_start" "meas tran up_fall when v(up)=$half fall=1 td=$window_start" \
        "meas tran dn_rise when v(dn)=$half rise=1 td=$window_start" "meas tran dn_fall when v(dn)=$half fall=1 td=$window_start" \
        ]
    set log [sim::run $name "[deck $name $offset $trim $stop 1p]\n[control $stop 1p $measures]"]
    set result {}
    foreach key {charge supply up_rise up_fall dn_rise dn_fall} { dict set result $key [sim::meas $log $key] }
    return $result
}

# Pump current from a large lead and lag: overlap and offset cancel in the difference
set lead [charge_run pump_lead $offset_large 0]
set lag [charge_run pump_lag [expr {-$offset_large}] 0]
set icp [expr {([dict get $lead charge] - [dict get $lag charge]) / (2 * $offset_large)}]
if {$icp <= 0} { sim::fail "pump current has the wrong sign ($icp A)" }

# Zero offset at trim +1 and -1: the trim step, the reset overlap and the power
set plus [charge_run pump_trim_plus 0 1]
set minus [charge_run pump_trim_minus 0 -1]
set overlaps {}
set powers {}
foreach run [list $plus $minus] {
    set overlap [expr {min([dict get $run up_fall], [dict get $run dn_fall]) - max([dict get $run up_rise], [dict get $run dn_rise])}]
    if {$overlap <= 0} { sim::fail "up and dn do not overlap at zero offset" }
    foreach key {up_rise dn_rise} {
        if {abs([dict get $run $key] - ($first + ($cycles - 1) * $tref)) > 150e-12} { sim::fail "$key is not near the last reference edge" }
    }
    lappend overlaps $overlap
    lappend powers [expr {-[dict get $run supply] * $vdd}]
}
set overlap [tcl::mathfunc::max {*}$overlaps]
set power [tcl::mathfunc::max {*}$powers]

set step_charge [expr {([dict get $plus charge] - [dict get $minus charge]) / 2}]
if {$step_charge <= 0} { sim::fail "trim +1 does not add charge over trim -1" }
set trim_lsb [expr {$step_charge / $icp}]

# Arbiter offset: bisection by count on the fb-to-ref offset where early flips (early is high when fb came first)
proc early_at {offset} {
    global runs first tref vdd
    incr runs
    set stop [expr {$first + $tref + 0.6e-9}]
    set measures [list "meas tran early_level find v(early) at=$stop"]
    set log [sim::run arbiter$runs "[deck "arbiter at $offset" $offset 0 $stop 1p]\n[control $stop 1p $measures]"]
    return [expr {[sim::meas $log early_level] > $vdd / 2}]
}
set low -4e-12
set high 4e-12
if {![early_at $low] || [early_at $high]} { sim::fail "early does not flip between [expr {$low * 1e12}] and [expr {$high * 1e12}] ps" }
for {set step 0} {$step < $bisection_steps} {incr step} {
    set middle [expr {($low + $high) / 2}]
    if {[early_at $middle]} { set low $middle } else { set high $middle }
}
set arbiter [expr {($low + $high) / 2}]

sim::figure icp_ua [format %.2f [expr {$icp * 1e6}]]
sim::figure reset_ps [format %.1f [expr {$overlap * 1e12}]]
sim::figure arb_offset_ps [format %.3f [expr {$arbiter * 1e12}]]
sim::figure trim_lsb_ps [format %.3f [expr {$trim_lsb * 1e12}]]
sim::figure power_uw [format %.1f [expr {$power * 1e6}]]
sim::figure cpu_s [sim::cpu_s]
