# Loop filter bench: C_int and leakage on vctrl across the fine range, alone and with the pump attached and off
source [file join [file dirname [info script]] sim.tcl]

namespace eval lf {}

# Sweep points of one log as {level cap leak}: the level in volts from the count, the capacitance
# in fF and the current in nA as echoed, POINTS of each
proc lf::sweep {log points vstart vstep} {
    set caps [regexp -all -inline -line {^cap\s+(\S+)\s*$} $log]
    set leaks [regexp -all -inline -line {^leak\s+(\S+)\s*$} $log]
    set found [expr {[llength $caps] / 2}]
    if {$found != $points || [llength $leaks] != 2 * $points} { error "$found of $points sweep points in the log" }
    set samples {}
    for {set index 0} {$index < $points} {incr index} {
        set level [expr {$vstart + $index * $vstep}]
        set cap [lindex $caps [expr {2 * $index + 1}]]
        set current [lindex $leaks [expr {2 * $index + 1}]]
        foreach value [list $cap $current] {
            if {![string is double -strict $value] || $value != $value || abs($value) == Inf} {
                error "unreadable value '$value' at $level V"
            }
        }
        lappend samples [list $level $cap $current]
    }
    return $samples
}

# Smallest and largest C_int and the largest leakage magnitude over the samples inside the fine range
proc lf::extremes {samples vslow vfast} {
    set cmin 1e99
    set cmax -1e99
    set leak 0
    set inside 0
    foreach sample $samples {
        lassign $sample level cap current
        # ac current into the forcing source is negative for a capacitive load
        set cap [expr {abs($cap)}]
        if {$level < $vslow - 1e-6 || $level > $vfast + 1e-6} continue
        incr inside
        set cmin [expr {min($cmin, $cap)}]
        set cmax [expr {max($cmax, $cap)}]
        set leak [expr {max($leak, abs($current))}]
    }
    if {$inside == 0} { error "no sweep point inside the fine range $vslow to $vfast V" }
    return [list $cmin $cmax $leak]
}

# The bench runs only when this script is run, not when a test sources it
if {![info exists ::argv0] || [file normalize [info script]] ne [file normalize $::argv0]} return

set folder [sim::folder lf]
set vdd [sim::param vdd]

# Fine range of vctrl, slow end to fast end, as the bands bench uses it
set vslow 0.25
set vfast 0.45

# Sweep by count: 0.25 V to 0.70 V in 19 points
set points 19
set vstart 0.25
set vstep 0.025

# The ff operating point of the pump and bias hits NaN in the models during gmin stepping at -40 C
# unless every node has a shunt. 1e10 ohm adds at most 0.07 nA to the leakage on vctrl.
proc deck {title attached} {
    global vdd points vstart vstep
    set lines [list "* $title" [sim::header]]
    if {$attached} {
        lappend lines [sim::cells {lf cp bias}]
    } else {
        lappend lines [sim::cells {lf}]
    }
    lappend lines ".options method=trap rshunt=1e10" "vdd vdd 0 {vdd}" "vforce vctrl 0 dc $vstart ac 1"
    lappend lines "vpreset_level vpreset_src 0 {0.6*vdd}" "vpre preset 0 0"
    if {$attached} {
        # An operating point has no clock, and the bias's switched-capacitor reference gives no
        # current without one, so the pump's bias diode takes its nominal current from the bench
        # (7.1 uA at tt, scaled like the reference by cpass and vdd).
        lappend lines "xbias vdd 0 enb preset clk_ref ibias_open vpreset presetb iramp bias" "Nramp_load iramp iramp 0 0 nmos_lvt l=20n nfin=4" "venb enb 0 0" "vclk clk_ref 0 0" "rtie vpreset_src 0 1meg"
        lappend lines "Nopen ibias_open ibias_open 0 0 nmos_lvt l=100n nfin=4" "iref vdd ibias {7.1u*cpass*vdd/0.7}" "cw_ibias_open ibias_open 0 {cwire*cpass}"
        lappend lines "vup up 0 0" "vupb upb 0 {vdd}" "vdn dn 0 0" "vdnb dnb 0 {vdd}"
        lappend lines [sim::bleed_sources 0]
        lappend lines "xcp vdd 0 up upb dn dnb vctrl ibias [join $sim::bleed_nets] cp"
        lappend lines "xlf vdd 0 vctrl vpreset preset presetb lf"
        lappend lines "cw_ibias ibias 0 {cwire*cpass}" "cw_vpreset vpreset 0 {cwire*cpass}"
    } else {
        lappend lines "vpreb presetb 0 {vdd}" "xlf vdd 0 vctrl vpreset_src preset presetb lf"
    }
    lappend lines ".control" "let index = 0" "while index < $points"
    lappend lines "  let level = $vstart + index * $vstep" "  alter vforce dc = level"
    lappend lines "  op" "  let leak = i(vforce) * 1e9" "  echo leak \$&leak"
    lappend lines "  ac lin 1 1meg 1meg" "  let cap = imag(i(vforce)) / (2 * 3.14159265 * 1e6) * 1e15"
    lappend lines "  echo cap \$&cap" "  let index = index + 1" "end"
    lappend lines [sim::end_marker] ".endc" ".end"
    return [join $lines \n]
}

# Sweep each case, keeping the span's extremes
set samples {}
foreach {name attached} {alone 0 attached 1} {
    set log [sim::run lf_$name [deck "lf $name, vctrl swept" $attached]]
    if {[catch {lf::sweep $log $points $vstart $vstep} found]} { sim::fail "lf_$name: $found" }
    lappend samples {*}$found
}
if {[catch {lf::extremes $samples $vslow $vfast} extremes]} { sim::fail $extremes }
lassign $extremes cmin cmax leak

sim::figure cint_min_ff [format %.1f $cmin]
sim::figure cint_max_ff [format %.1f $cmax]
sim::figure leak_na [format %.2f $leak]
sim::figure cpu_s [sim::cpu_s]
