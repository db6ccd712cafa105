# Skew between ref and refb at the mux inputs, refbuf with its real loads
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]

namespace eval skew {}

# Signed skews, ref edge less the nearest refb edge, of every ref rise against refb falling and
# every ref fall against refb rising from AFTER on, from a table of time, v(ref) and v(refb)
proc skew::pairs {table vdd after period} {
    foreach name {time v(ref) v(refb)} {
        if {![dict exists $table $name]} { error "the table has no column $name" }
    }
    set time [dict get $table time]
    set half [expr {$vdd / 2}]
    set edges {}
    foreach {net direction} {v(ref) rise v(refb) fall v(ref) fall v(refb) rise} {
        set found [lmap t [measure::crossings $time [dict get $table $net] $half $direction] { if {$t < $after} continue; set t }]
        if {[llength $found] == 0} { error "no $direction of $net after [expr {$after * 1e9}] ns" }
        dict set edges "$net $direction" $found
    }

    set skews {}
    foreach {first second} {{v(ref) rise} {v(refb) fall} {v(ref) fall} {v(refb) rise}} {
        foreach t [dict get $edges $first] {
            set other [measure::nearest [dict get $edges $second] $t]
            if {abs($other - $t) > $period / 4} { error "no $second edge near the $first edge at $t s" }
            lappend skews [expr {$t - $other}]
        }
    }
    if {[llength $skews] < 3} { error "only [llength $skews] edge pairs" }
    return $skews
}

# Logic clock within 10% of each rail from AFTER on, with two rises in the whole run. The rises
# are counted from time zero, so the first reference edge at 0.1 ns is one of them.
proc skew::clock_ok {table vdd after} {
    foreach name {time v(clk_ref)} {
        if {![dict exists $table $name]} { error "the table has no column $name" }
    }
    set time [dict get $table time]
    set rises [measure::crossings $time [dict get $table v(clk_ref)] [expr {$vdd / 2}] rise]
    set clock [lmap t $time v [dict get $table v(clk_ref)] { if {$t < $after} continue; set v }]
    if {[llength $clock] == 0} { error "no clk_ref samples after [expr {$after * 1e9}] ns" }
    set low [tcl::mathfunc::min {*}$clock]
    set high [tcl::mathfunc::max {*}$clock]
    return [expr {$low < 0.1 * $vdd && $high > 0.9 * $vdd && [llength $rises] >= 2}]
}

# The bench runs only when this script is run, not when a test sources it
if {![info exists ::argv0] || [file normalize [info script]] ne [file normalize $::argv0]} return

set folder [sim::folder skew]
set vdd [sim::param vdd]

# True when a cell is in the netlist that the bench reads
proc have_cell {name} {
    if {[info exists ::env(SIGNOFF_NETLIST)] && $::env(SIGNOFF_NETLIST) ne ""} {
        set handle [open $::env(SIGNOFF_NETLIST)]
        set text [read $handle]
        close $handle
        return [regexp -nocase -line "^\\s*\\.subckt\\s+$name\\s" $text]
    }
    return [file isfile [file join $sim::root circuits $name.sp]]
}

# 250 MHz reference with 30 ps edges behind 200 ohm; edges at 0.1, 2.1, 4.1 and 6.1 ns
set period 4e-9
set edge 30e-12
set stop 6.6e-9
set after 1e-9

set cells {refbuf}
foreach name {injmux pfd} { if {[have_cell $name]} { lappend cells $name } }

set lines [list "* refbuf skew" [sim::header] [sim::cells $cells]]
# rshunt: an unused ramp plate of the buffer floats at DC behind its open switch
lappend lines ".options method=trap rshunt=1e10" "vdd vdd 0 {vdd}" "vload vload 0 {vdd}"
lappend lines "vsrc src 0 pulse(0 {vdd} 100p $edge $edge [expr {$period / 2 - $edge}] $period)"
lappend lines "rsrc src ref_in {200*rpass}" "cw_ref_in ref_in 0 {cwire*cpass}"
# The ramp's current as the bias's four ramp units give it, four thirds of C_sc * vdd/2 * f_ref since
# three such units carry the switched capacitor's charge, and the N bits of N = 16
lappend lines "iramp vdd iramp {81f*cpass*vdd/2*250e6*4/3}" "xref vdd 0 ref_in ref refb clk_ref iramp 0 0 vdd pre refbuf"
lappend lines "cw_iramp iramp 0 {cwire*cpass}" "cw_pre pre 0 {cwire*cpass}"
lappend lines "cw_ref ref 0 {cwire*cpass}" "cw_refb refb 0 {cwire*cpass}" "cw_clk_ref clk_ref 0 {cwire*cpass}"

# Injection mux in its injecting state, each output loaded by a delay stage input
if {"injmux" in $cells} {
    lappend lines "xmux vload 0 fb_p fb_n ref refb vload 0 mux_p mux_n injmux"
    lappend lines "vfb_p fb_p 0 0" "vfb_n fb_n 0 {vdd}"
    foreach side {p n} {
        lappend lines "Nline_${side}_up line_$side mux_$side vload vload pmos_lvt l=60n nfin=6"
        lappend lines "Nline_${side}_dn line_$side mux_$side 0 0 nmos_lvt l=60n nfin=6"
        lappend lines "cw_mux_$side mux_$side 0 {cwire*cpass}" "cw_line_$side line_$side 0 {cwire*cpass}"
    }
} else {
    # lvt NAND2 stand-ins with 2 fins a device: one on ref, one on refb
    foreach {net name} {ref ref refb refb} {
        lappend lines "Nnand_${name}_up1 nand_$name $net vload vload pmos_lvt l=20n nfin=2"
        lappend lines "Nnand_${name}_up2 nand_$name vload vload vload pmos_lvt l=20n nfin=2"
        lappend lines "Nnand_${name}_dn1 nand_$name $net stack_$name 0 nmos_lvt l=20n nfin=2"
        lappend lines "Nnand_${name}_dn2 stack_$name vload 0 0 nmos_lvt l=20n nfin=2"
        lappend lines "cw_nand_$name nand_$name 0 {cwire*cpass}" "cw_stack_$name stack_$name 0 {cwire*cpass}"
    }
}

# PFD on ref, held off by en low
if {"pfd" in $cells} {
    lappend lines "xpfd vload 0 ref fb gate en up upb dn dnb early pfd" "vfb fb 0 0" "vgate gate 0 0" "ven en 0 0"
    foreach net {up upb dn dnb early} { lappend lines "cw_$net $net 0 {cwire*cpass}" }
} else {
    lappend lines "Npfd_up pfd_in ref vload vload pmos_lvt l=20n nfin=2" "Npfd_dn pfd_in ref 0 0 nmos_lvt l=20n nfin=2"
    lappend lines "cw_pfd_in pfd_in 0 {cwire*cpass}"
}

# Logic clock root: a 4-fin inverter and 5 fF of routing
lappend lines "Nclk_up clk_load clk_ref vload vload pmos_lvt l=20n nfin=4" "Nclk_dn clk_load clk_ref 0 0 nmos_lvt l=20n nfin=4"
lappend lines "cclk_route clk_ref 0 {5f*cpass}" "cw_clk_load clk_load 0 {cwire*cpass}"

lappend lines ".save v(ref) v(refb) v(clk_ref)" ".control" "set wr_singlescale" "set wr_vecnames"
lappend lines "tran 0.25p $stop 0 0.25p" "wrdata skew.txt v(ref) v(refb) v(clk_ref)" [sim::end_marker] ".endc" ".end"

sim::run skew [join $lines \n]
set table [measure::read_table [file join $folder skew.txt]]
if {[catch {skew::pairs $table $vdd $after $period} skews]} { sim::fail $skews }
set skew [measure::worst_abs $skews]
if {[catch {skew::clock_ok $table $vdd $after} clock_ok]} { sim::fail $clock_ok }

sim::figure skew_ps [format %.3f [expr {$skew * 1e12}]]
sim::figure clk_ref_ok $clock_ok
sim::figure cpu_s [sim::cpu_s]
