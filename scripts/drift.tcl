# Ring drift at the kept band, per mV of supply and per degree, and the fine range it leaves
source [file join [file dirname [info script]] bands.tcl]

namespace eval drift {}

# Drift the loop must hold after lock, in percent of frequency: the supply moving by supply_mv and
# the temperature by degrees, both in the direction that adds
proc drift::total {per_mv per_degree supply_mv degrees} {
    foreach value [list $per_mv $per_degree $supply_mv $degrees] {
        if {![string is double -strict $value] || $value != $value} { error "drift: \"$value\" is not a number" }
    }
    return [expr {abs($per_mv) * $supply_mv + abs($per_degree) * $degrees}]
}

# Gain in percent per unit from frequencies at value - delta and value + delta, against the centre
proc drift::gain {low centre high delta} {
    foreach value [list $low $centre $high $delta] {
        if {![string is double -strict $value] || $value != $value || $value <= 0} { error "drift: \"$value\" is not a positive number" }
    }
    return [expr {100.0 * ($high - $low) / (2.0 * $delta * $centre)}]
}

# Room of the kept band around vpreset, in percent, against what the loop needs after the search:
# below vpreset one step, the count error, 20% of a step and the drift; above it the drift.
# Returns {slow_margin fast_margin}.
proc drift::margins {f_slow f_preset f_fast f_next counts drift} {
    foreach value [list $f_slow $f_preset $f_fast $f_next] {
        if {![string is double -strict $value] || $value != $value || $value <= 0} { error "drift: \"$value\" is not a frequency" }
    }
    if {!($f_slow < $f_preset && $f_preset < $f_fast)} { error "drift: vpreset does not lie inside the fine range" }
    if {$f_next >= $f_preset} { error "drift: the next band is not slower than the kept band" }
    set step [expr {$f_preset / $f_next - 1}]
    set below [expr {100.0 * ($f_preset / $f_slow - 1)}]
    set above [expr {100.0 * ($f_fast / $f_preset - 1)}]
    return [list [expr {$below - 100.0 * (1.2 * $step + $counts) - $drift}] [expr {$above - $drift}]]
}

# The same room when the search keeps the slowest band, which has no slower neighbour: below vpreset
# the loop pulls the ring from f_preset down to the target, plus 20% of the step from the band above
# (F_FASTER), and the drift. Returns {slow_margin fast_margin}.
proc drift::slowest_margins {f_slow f_preset f_fast f_target f_faster drift} {
    foreach value [list $f_slow $f_preset $f_fast $f_target $f_faster] {
        if {![string is double -strict $value] || $value != $value || $value <= 0} { error "drift: \"$value\" is not a frequency" }
    }
    if {!($f_slow < $f_preset && $f_preset < $f_fast)} { error "drift: vpreset does not lie inside the fine range" }
    if {$f_target > $f_preset} { error "drift: the slowest band is slower than the target at vpreset" }
    if {$f_faster <= $f_preset} { error "drift: the band above is not faster than the slowest band" }
    set below [expr {100.0 * ($f_preset / $f_slow - 1)}]
    set above [expr {100.0 * ($f_fast / $f_preset - 1)}]
    set pull [expr {100.0 * ($f_preset / $f_target - 1)}]
    set step [expr {100.0 * ($f_faster / $f_preset - 1)}]
    return [list [expr {$below - $pull - 0.2 * $step - $drift}] [expr {$above - $drift}]]
}

if {![info exists ::argv0] || [file tail $::argv0] ne [file tail [info script]]} return

# One folder for each N, so that runs at several N can go side by side
set n 16
if {[info exists env(SIGNOFF_N)] && $env(SIGNOFF_N) ne ""} { set n $env(SIGNOFF_N) }
set folder [sim::folder drift_n$n]

set vdd [sim::param vdd]
set temp [sim::param temp]
set periods 3
set first_rise 2
set retries 3
set parallel 1
if {[info exists env(DRIFT_PARALLEL)] && [string is integer -strict $env(DRIFT_PARALLEL)]} { set parallel $env(DRIFT_PARALLEL) }
set fref 250e6
set vslow 0.25
set vfast 0.45

# Steps for the gains, and the drift the design holds after lock
set delta_mv 10
set delta_degrees 10
set held_supply_mv [expr {0.02 * $vdd * 1000}]
set held_degrees 40

# vpreset from the bias cell with preset high
set deck [join [list "* vpreset" [sim::header] [sim::cells {bias}] ".options rshunt=1e10" "vdd vdd 0 {vdd}" \
    "venb enb 0 0" "vpre preset 0 {vdd}" "vclk clk_ref 0 0" "xbias vdd 0 enb preset clk_ref ibias vpreset presetb iramp bias" "Nramp_load iramp iramp 0 0 nmos_lvt l=20n nfin=4" \
    "Nload ibias ibias 0 0 nmos_lvt l=100n nfin=4" "cw_ibias ibias 0 {cwire*cpass}" "cw_vpreset vpreset 0 {cwire*cpass}" \
    ".control" "op" "let level = v(vpreset)" "print level" [sim::end_marker] ".endc" ".end"] \n]
set vpreset [sim::meas [sim::run vpreset $deck] level]
if {$vpreset <= $vslow || $vpreset >= $vfast} { sim::fail "vpreset $vpreset V lies outside the fine range $vslow to $vfast V" }

# Band search at vpreset, as the logic makes it: keep a bit while the band counts at least 4N + 1
proc period_of {band vctrl {supply vdd} {extra {}}} {
    set guess [expr {1.0 / (7.0e9 - 4.4e9 * $band / 31.0)}]
    set name "ring_${band}_[string map {. p - m} $vctrl]"
    if {$supply ne "vdd" || $extra ne ""} { append name _[incr ::variants] }
    set result [run_all [dict create $name [list $band $vctrl [stop_for [expr {2 * $guess}]] [step_for $guess] dline {} $supply $extra]]]
    return [dict get $result $name]
}
set variants 0
set threshold [expr {$n * $fref * (4.0 * $n + 1) / (4.0 * $n)}]
set band 0
set visited [dict create]
for {set bit 4} {$bit >= 0} {incr bit -1} {
    set trial [expr {$band | (1 << $bit)}]
    dict set visited $trial [expr {1.0 / [period_of $trial $vpreset]}]
    if {[dict get $visited $trial] >= $threshold} { set band $trial }
}
if {![dict exists $visited $band]} { dict set visited $band [expr {1.0 / [period_of $band $vpreset]}] }
set next [expr {$band == 31 ? 30 : $band + 1}]
if {![dict exists $visited $next]} { dict set visited $next [expr {1.0 / [period_of $next $vpreset]}] }
set f_preset [dict get $visited $band]
if {$f_preset < $threshold} { sim::fail "no band reaches [format %.3f [expr {$threshold * 1e-9}]] GHz at vpreset" }

# Kept band: ends of the fine range, supply and temperature steps at vpreset
set jobs [dict create]
set guess [expr {1.0 / $f_preset}]
set stop [stop_for [expr {1.3 * $guess}]]
set step [step_for $guess]
dict set jobs slow [list $band $vslow $stop $step dline {} vdd {}]
dict set jobs fast [list $band $vfast $stop $step dline {} vdd {}]
dict set jobs supply_low [list $band $vpreset $stop $step dline {} "vdd-[expr {$delta_mv / 1000.0}]" {}]
dict set jobs supply_high [list $band $vpreset $stop $step dline {} "vdd+[expr {$delta_mv / 1000.0}]" {}]
dict set jobs cold [list $band $vpreset $stop $step dline {} vdd [list ".temp [expr {$temp - $delta_degrees}]"]]
dict set jobs hot [list $band $vpreset $stop $step dline {} vdd [list ".temp [expr {$temp + $delta_degrees}]"]]
set periods_of [run_all $jobs]
foreach key [dict keys $periods_of] { set f($key) [expr {1.0 / [dict get $periods_of $key]}] }

# Figures
if {[catch {
    set per_mv [drift::gain $f(supply_low) $f_preset $f(supply_high) $delta_mv]
    set per_degree [drift::gain $f(cold) $f_preset $f(hot) $delta_degrees]
    set held [drift::total $per_mv $per_degree $held_supply_mv $held_degrees]
    set counts [expr {2.0 / (4 * $n)}]
    if {$band == 31} {
        lassign [drift::slowest_margins $f(slow) $f_preset $f(fast) [expr {$n * $fref}] [dict get $visited $next] $held] slow_margin fast_margin
    } else {
        lassign [drift::margins $f(slow) $f_preset $f(fast) [dict get $visited $next] $counts $held] slow_margin fast_margin
    }
} message]} { sim::fail $message }

sim::figure band $band
sim::figure vpreset_v [format %.4f $vpreset]
sim::figure f_preset_ghz [format %.4f [expr {$f_preset * 1e-9}]]
sim::figure fine_pct [format %.2f [expr {100.0 * ($f(fast) / $f(slow) - 1)}]]
sim::figure step_pct [format %.2f [expr {100.0 * abs($f_preset / [dict get $visited $next] - 1)}]]
sim::figure drift_per_mv_pct [format %+.4f $per_mv]
sim::figure drift_per_degree_pct [format %+.4f $per_degree]
sim::figure drift_held_pct [format %.2f $held]
sim::figure slow_margin_pct [format %+.2f $slow_margin]
sim::figure fast_margin_pct [format %+.2f $fast_margin]
sim::figure cpu_s [sim::cpu_s]
