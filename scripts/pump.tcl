# Phase detector and charge pump bench: PFD, pump, filter and bias driven by real edges at 250 MHz
source [file join [file dirname [info script]] sim.tcl]

namespace eval pump {}

# Pump current from the charges of a lead and a lag of the same size (offset in s): the
# reset overlap and any offset cancel in the difference
proc pump::current {lead lag offset} {
    numbers $lead $lag $offset
    if {$offset <= 0} { error "pump: the offset must be positive, got $offset" }
    set current [expr {($lead - $lag) / (2.0 * $offset)}]
    if {$current <= 0} { error "pump: the current has the wrong sign ($current A)" }
    return $current
}

# Trim LSB in seconds of pump current from the charges at trim +1 and -1
proc pump::trim_lsb {plus minus current} {
    numbers $plus $minus $current
    set step [expr {($plus - $minus) / 2.0}]
    if {$step <= 0} { error "pump: trim +1 does not add charge over trim -1" }
    if {$current <= 0} { error "pump: the current must be positive, got $current" }
    return [expr {$step / $current}]
}

# I_cp / C_int in V/us
proc pump::slew {current capacitance} {
    numbers $current $capacitance
    if {$current <= 0 || $capacitance <= 0} { error "pump: current and capacitance must be positive" }
    return [expr {$current / $capacitance * 1e-6}]
}

# Starting state of the bias. Its switched-capacitor reference has no operating point of its own:
# with the clock still, the capacitor draws nothing and the OTA turns the reference branch off.
# So a deck of the bias alone, loaded by the pump's input diode and clocked like clk_ref (first
# rising edge at first, period 4 ns), starts as the logic does, with preset high for a third of
# the cycles, and its capacitor voltages at the same clock phase as time zero come back as an .ic
# line for the bias instance prefix (for example xbias. or xcore.xbias.). sim::folder must have
# been called.
proc pump::bias_start {prefix first cycles} {
    set period 4e-9
    set edge 18e-12
    set stop [expr {$cycles * $period}]
    set lines [list "* bias start" [sim::header] [sim::cells {bias}] ".options method=trap rshunt=1e10" "vdd vdd 0 {vdd}"]
    lappend lines "vclk_src clk_src 0 pulse(0 {vdd} [expr {$first - $edge / 2}] $edge $edge [expr {$period / 2 - $edge}] $period)"
    set release [expr {round($cycles / 3) * $period}]
    lappend lines "rclk clk_src clk_ref {200*rpass}" "venb enb 0 0" "vpre preset 0 pwl(0 {vdd} $release {vdd} [expr {$release + 20e-12}] 0)"
    lappend lines "xbias vdd 0 enb preset clk_ref ibias vpreset presetb iramp bias" "vload ibias diode 0" {*}[sim::pump_input diode] "Nramp_load iramp iramp 0 0 nmos_lvt l=20n nfin=4"
    foreach net {clk_ref ibias vpreset} { lappend lines "cw_$net $net 0 {cwire*cpass}" }
    set nodes {gate held vsc}
    lappend lines ".control" "tran 1p $stop 0 5p"
    foreach node $nodes {
        lappend lines "meas tran end_$node find v(xbias.$node) at=$stop"
        lappend lines "meas tran early_$node find v(xbias.$node) at=[expr {$stop - 10 * $period}]"
    }
    # Supply current of the settled bias and its current into the diode over the last ten cycles
    lappend lines "meas tran supply avg i(vdd) from=[expr {$stop - 10 * $period}] to=$stop"
    lappend lines "meas tran load avg i(vload) from=[expr {$stop - 10 * $period}] to=$stop"
    lappend lines [sim::end_marker] ".endc" ".end"
    set log [sim::run bias_start [join $lines \n]]
    variable bias_supply [sim::meas $log supply]
    variable bias_current [sim::meas $log load]
    set ends [lmap node $nodes { sim::meas $log end_$node }]
    set earlies [lmap node $nodes { sim::meas $log early_$node }]
    return [settled_ic $prefix $nodes $ends $earlies $cycles]
}

# .ic line of the bias nodes at the end of the start-up run. Ten cycles earlier every node must
# agree within 0.5 mV, else the count is too short.
proc pump::settled_ic {prefix nodes ends earlies cycles} {
    if {[llength $ends] != [llength $nodes] || [llength $earlies] != [llength $nodes]} {
        error "pump: [llength $nodes] bias nodes, [llength $ends] end and [llength $earlies] earlier values"
    }
    numbers {*}$ends {*}$earlies
    set values {}
    foreach node $nodes value $ends early $earlies {
        if {abs($value - $early) > 5e-4} { error "pump: bias node $node still moves after $cycles cycles" }
        lappend values "v($prefix$node)=$value"
    }
    return ".ic [join $values]"
}

# Reset overlap and supply power at zero offset, the larger of the runs. Each run is a dictionary
# of up_rise, up_fall, dn_rise and dn_fall (s) and supply (the average current of the vdd source,
# A), and both rises must lie within 150 ps of the reference edge at EDGE.
proc pump::zero_offset {runs edge vdd} {
    if {[llength $runs] == 0} { error "pump: no zero-offset run" }
    set overlaps {}
    set powers {}
    foreach run $runs {
        foreach key {up_rise up_fall dn_rise dn_fall supply} {
            if {![dict exists $run $key]} { error "pump: a zero-offset run has no $key" }
            numbers [dict get $run $key]
        }
        set overlap [expr {min([dict get $run up_fall], [dict get $run dn_fall]) - max([dict get $run up_rise], [dict get $run dn_rise])}]
        if {$overlap <= 0} { error "up and dn do not overlap at zero offset" }
        foreach key {up_rise dn_rise} {
            if {abs([dict get $run $key] - $edge) > 150e-12} { error "$key is not near the last reference edge" }
        }
        lappend overlaps $overlap
        lappend powers [expr {-[dict get $run supply] * $vdd}]
    }
    return [list [tcl::mathfunc::max {*}$overlaps] [tcl::mathfunc::max {*}$powers]]
}

# Arbiter offset by bisection on the fb-to-ref offset: EARLY OFFSET is 1 when early is high (fb
# came first), which it must be at LOW and not at HIGH. Returns the middle of the last interval.
proc pump::bisect {early low high steps} {
    if {![{*}$early $low] || [{*}$early $high]} {
        error "early does not flip between [expr {$low * 1e12}] and [expr {$high * 1e12}] ps"
    }
    for {set step 0} {$step < $steps} {incr step} {
        set middle [expr {($low + $high) / 2}]
        if {[{*}$early $middle]} { set low $middle } else { set high $middle }
    }
    return [expr {($low + $high) / 2}]
}

# 1 when early ends a run above mid-supply
proc pump::early_high {log vdd} {
    set level [sim::meas $log early_level]
    numbers $vdd
    return [expr {$level > $vdd / 2}]
}

# C_int from the filter's small-signal run, in F
proc pump::cint {log} {
    set cint [sim::meas $log cap]
    if {$cint <= 0} { error "C_int reads $cint F" }
    return $cint
}

# Reference current over C_sc * vdd/2 * f_ref
proc pump::reference_ratio {current capacitance vdd fref} {
    numbers $current $capacitance $vdd $fref
    if {$capacitance <= 0 || $vdd <= 0 || $fref <= 0} { error "pump: C_sc, vdd and f_ref must be positive" }
    if {$current <= 0} { error "pump: the reference current is not positive ($current A)" }
    return [expr {$current / ($capacitance * $vdd / 2.0 * $fref)}]
}

# Value in F of the capacitor INSTANCE of subcircuit CELL in a netlist TEXT, written as {VALUE*cpass}
proc pump::capacitance {text cell instance} {
    set inside 0
    foreach line [split $text \n] {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            set inside [expr {[string tolower [lindex $words 1]] eq [string tolower $cell]}]
        } elseif {$first eq ".ends"} {
            set inside 0
        } elseif {$inside && $first eq [string tolower $instance]} {
            set value [lindex $words 3]
            if {![regexp -nocase {^\{([0-9.]+(?:e[-+]?[0-9]+)?)([fpnu]?)\*cpass\}$} $value -> number unit]} {
                error "pump: $instance of $cell reads \"$value\", not a value times cpass"
            }
            return [expr {$number * [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6} [string tolower $unit]]}]
        }
    }
    error "pump: no $instance in subcircuit $cell"
}

# Source and sink currents and their ratios to IBIAS from three operating points of the pump: the
# current into the source holding vctrl when idle, with up and with dn
proc pump::mirror {idle up dn ibias} {
    numbers $idle $up $dn $ibias
    if {$ibias <= 0} { error "pump: the bias current must be positive, got $ibias" }
    set source [expr {$up - $idle}]
    set sink [expr {$idle - $dn}]
    if {$source <= 0} { error "pump: up does not add current into vctrl" }
    if {$sink <= 0} { error "pump: dn does not draw current from vctrl" }
    return [list $source $sink [expr {$source / $ibias}] [expr {$sink / $ibias}]]
}

proc pump::numbers {args} {
    foreach value $args {
        if {![string is double -strict $value] || $value != $value || abs($value) == Inf} { error "pump: \"$value\" is not a number" }
    }
}

# The tests source this file for the procs above
if {![info exists ::argv0] || [file tail $::argv0] ne [file tail [info script]]} return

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

# vctrl is held in the middle of the fine range (0.25 to 0.45 V at 0.7 V), so every run measures
# the pump at the same level
set vstart [expr {0.35 * $vdd / 0.7}]

# Every deck starts the bias from the state it settles to (pump::bias_start)
set settle_cycles 160
set bias_ic ""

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
    lappend lines "rclk ref_src clk_ref {200*rpass}"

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
    lappend lines "ven en 0 pwl(0 0 0.4n 0 0.42n {vdd})" "venb enb 0 0" [sim::bleed_sources $trim]
    lappend lines "vpre preset 0 0" "vhold vctrl 0 $vstart"

    # blocks; vsense carries the pump's output current into the filter
    lappend lines "xpfd vdd 0 ref fb gate en up upb dn dnb early pfd"
    lappend lines "xcp vdd 0 up upb dn dnb pump_out ibias [join $sim::bleed_nets] cp"
    lappend lines "vsense pump_out vctrl 0"
    lappend lines "xlf vdd 0 vctrl vpreset preset presetb lf"
    lappend lines "xbias vdd 0 enb preset clk_ref ibias vpreset presetb iramp bias" "Nramp_load iramp iramp 0 0 nmos_lvt l=20n nfin=4"
    if {$::bias_ic ne ""} { lappend lines $::bias_ic }

    # early feeds a logic input
    lappend lines "Nlogic_p early_l early vdd vdd pmos_rvt l=20n nfin=3" "Nlogic_n early_l early 0 0 nmos_rvt l=20n nfin=3"
    foreach net {ref fb clk_ref gate gate_in up upb dn dnb early early_l ibias pump_out vpreset} {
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

if {[catch {pump::bias_start xbias. $first $settle_cycles} bias_ic]} { sim::fail $bias_ic }
set ibias [expr {$pump::bias_current}]

# The reference against C_sc * vdd/2 * f_ref, with C_sc read from the bias cell
set netlist [expr {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne "" ? $::env(SIGNOFF_NETLIST) : [file join $sim::root circuits bias.sp]}]
set handle [open $netlist]
set text [read $handle]
close $handle
if {[catch {pump::capacitance $text bias csc} csc]} { sim::fail $csc }
if {[catch {pump::reference_ratio $ibias [expr {$csc * [sim::param cpass]}] $vdd [expr {1.0 / $tref}]} reference_ratio]} { sim::fail $reference_ratio }

set vctrl_levels {0.25 0.35 0.45}

# Pump currents at each level of vctrl by operating point, fed the settled bias current
set lines [list "* pump currents over vctrl" [sim::header] [sim::cells {cp}] ".options rshunt=1e10" "vdd vdd 0 {vdd}"]
lappend lines "isource vdd ibias dc $ibias" "xcp vdd 0 up upb dn dnb vctrl ibias [join $sim::bleed_nets] cp" "vforce vctrl 0 $vstart"
foreach {net level} {up 0 upb {vdd} dn 0 dnb {vdd}} { lappend lines "v$net $net 0 $level" }
lappend lines [sim::bleed_sources 0]
lappend lines "cw_ibias ibias 0 {cwire*cpass}" ".control"
foreach level $vctrl_levels index {0 1 2} {
    lappend lines "alter vforce dc = $level"
    lappend lines "op" "let idle$index = i(vforce)" "echo idle$index = \$&idle$index" "let supply$index = i(vdd)" "echo supply$index = \$&supply$index"
    lappend lines "alter vup dc = $vdd" "alter vupb dc = 0" "op" "let up$index = i(vforce)" "echo up$index = \$&up$index"
    lappend lines "alter vup dc = 0" "alter vupb dc = $vdd" "alter vdn dc = $vdd" "alter vdnb dc = 0"
    lappend lines "op" "let dn$index = i(vforce)" "echo dn$index = \$&dn$index" "alter vdn dc = 0" "alter vdnb dc = $vdd"
}
lappend lines [sim::end_marker] ".endc" ".end"
set log [sim::run pump_levels [join $lines \n]]
set currents {}
foreach index {0 1 2} {
    if {[catch {pump::mirror [sim::meas $log idle$index] [sim::meas $log up$index] [sim::meas $log dn$index] $ibias} found]} { sim::fail $found }
    lappend currents $found
}

# The pump's own supply when idle at the middle level, less the bias current it is fed
set cp_power [expr {(-[sim::meas $log supply1] - $ibias) * $vdd}]

# C_int at the middle of the fine range, by a small-signal run of the filter alone
set cint_deck [join [list "* C_int" [sim::header] [sim::cells {lf}] ".options rshunt=1e10" "vdd vdd 0 {vdd}" \
    "vforce vctrl 0 dc $vstart ac 1" "vlevel vpreset 0 $vstart" "vpre preset 0 0" "vpreb presetb 0 {vdd}" \
    "xlf vdd 0 vctrl vpreset preset presetb lf" ".control" "op" "ac lin 1 1meg 1meg" \
    "let cap = abs(imag(i(vforce))) / (2 * 3.14159265 * 1e6)" "print cap" [sim::end_marker] ".endc" ".end"] \n]
if {[catch {pump::cint [sim::run cint $cint_deck]} cint]} { sim::fail $cint }

# Pump current from a large lead and lag: overlap and offset cancel in the difference
set lead [charge_run pump_lead $offset_large 0]
set lag [charge_run pump_lag [expr {-$offset_large}] 0]
if {[catch {pump::current [dict get $lead charge] [dict get $lag charge] $offset_large} icp]} { sim::fail $icp }

# Zero offset at trim +1 and -1: the trim step, the reset overlap and the power
set plus [charge_run pump_trim_plus 0 1]
set minus [charge_run pump_trim_minus 0 -1]
if {[catch {pump::zero_offset [list $plus $minus] [expr {$first + ($cycles - 1) * $tref}] $vdd} found]} { sim::fail $found }
lassign $found overlap power

if {[catch {pump::trim_lsb [dict get $plus charge] [dict get $minus charge] $icp} trim_lsb]} { sim::fail $trim_lsb }

# Arbiter offset: bisection by count on the fb-to-ref offset where early flips (early is high when fb came first)
proc early_at {offset} {
    global runs first tref vdd
    incr runs
    set stop [expr {$first + $tref + 0.6e-9}]
    set measures [list "meas tran early_level find v(early) at=$stop"]
    set log [sim::run arbiter$runs "[deck "arbiter at $offset" $offset 0 $stop 1p]\n[control $stop 1p $measures]"]
    return [pump::early_high $log $vdd]
}
if {[catch {pump::bisect ::early_at -4e-12 4e-12 $bisection_steps} arbiter]} { sim::fail $arbiter }

sim::figure icp_ua [format %.2f [expr {$icp * 1e6}]]
sim::figure cint_pf [format %.4f [expr {$cint * 1e12}]]
# I_cp / C_int in V/us
if {[catch {pump::slew $icp $cint} slew]} { sim::fail $slew }
sim::figure icp_over_cint [format %.3f $slew]
sim::figure reset_ps [format %.1f [expr {$overlap * 1e12}]]
sim::figure arb_offset_ps [format %.3f [expr {$arbiter * 1e12}]]
sim::figure trim_lsb_ps [format %.3f [expr {$trim_lsb * 1e12}]]
sim::figure power_uw [format %.1f [expr {$power * 1e6}]]
sim::figure ibias_ua [format %.3f [expr {$ibias * 1e6}]]
sim::figure reference_ratio [format %.4f $reference_ratio]
foreach level $vctrl_levels found $currents {
    lassign $found source sink up_ratio dn_ratio
    set suffix [format %.0fmv [expr {$level * 1000}]]
    sim::figure up_ua_$suffix [format %.2f [expr {$source * 1e6}]]
    sim::figure dn_ua_$suffix [format %.2f [expr {$sink * 1e6}]]
    sim::figure mirror_up_$suffix [format %.4f $up_ratio]
    sim::figure mirror_dn_$suffix [format %.4f $dn_ratio]
}
sim::figure cp_power_uw [format %.1f [expr {$cp_power * 1e6}]]
sim::figure bias_power_uw [format %.1f [expr {-$pump::bias_supply * $vdd * 1e6}]]
sim::figure cpu_s [sim::cpu_s]
