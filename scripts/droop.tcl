# Supply step on the whole transistor loop after it settles near lock, and its recovery
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] ring.tcl]
source [file join [file dirname [info script]] pump.tcl]
source [file join [file dirname [info script]] behav.tcl]
source [file join [file dirname [info script]] core.tcl]

set step_mv [core::setting DROOP_MV ""]
if {![string is double -strict $step_mv] || $step_mv == 0 || !(abs($step_mv) < 100)} {
    sim::fail "DROOP_MV must be a supply step in mV, under 100 mV either way, got \"$step_mv\""
}
set n [core::setting N 16]
set folder [sim::folder [format "droop_n%d_%s%g" $n [expr {$step_mv < 0 ? "m" : "p"}] [expr {abs($step_mv)}]]]
set vdd [sim::param vdd]
set fref 250e6
set tref [expr {1.0 / $fref}]
set tout [expr {$tref / $n}]
set trim [core::trim_preset]

# A small start error settles in a few compares, which a quarter period would not
set start_ui [core::setting DROOP_START_UI 0.02]
set after [core::setting DROOP_COMPARES 20]
if {![string is integer -strict $after] || $after < 2} { sim::fail "DROOP_COMPARES must be a count of at least 2, got \"$after\"" }

# The lock row's limit, and the compares that must stay inside it to count as recovered
set lock_limit 10e-12
set hold 4
set settled_limit 0.3e-12

set start [core::lock_start $n $fref $start_ui]
foreach key {band points vstart} { set $key [dict get $start $key] }
lassign [core::bias_start 200] bias bias_ic

# The step goes in once the model from the same start has less than 0.3 ps of its start error left,
# the start error taken from the model's own decay e_k = c + A r^k. Five compares at least, so the
# transistors' own settling can be fitted too.
set settings [dict create band $band n $n trim $trim vctrl $vstart tuning $points compares 40 bias $bias]
if {[catch {behav::step_errors $settings} model_errors]} { sim::fail "model settling: $model_errors" }
if {[catch {behav::decay_fit $model_errors} model_fit]} { sim::fail "model settling: $model_fit" }
set tau_planned [expr {-1.0 / log([lindex $model_fit 2])}]
set model_start [expr {abs([lindex $model_fit 1])}]
set settle [expr {max(5, [core::settle_compares $tau_planned $model_start $settled_limit])}]
set compares [expr {$settle + $after}]

# The ramp starts half a nanosecond after the last settled compare's reference edge, past its pump
# pulses, so the next compare sees nearly a whole reference cycle at the lower supply
set ramp_start [expr {$core::first + $settle * $tref + 0.5e-9}]
set ramp_end [expr {$ramp_start + 0.5e-9}]
set supply [format "pwl(0 {vdd} %.6e {vdd} %.6e {vdd%+.6f})" $ramp_start $ramp_end [expr {$step_mv * 1e-3}]]

set vectors {v(xcore.ref) v(xcore.fb_p) v(xcore.mux_p) v(clk_out) v(vctrl)}
set table [core::lock_run lock "lock run with a supply step of $step_mv mV, N $n, band $band, trim $trim" \
    $n $band $trim $tref $vstart $bias_ic $compares $vectors $supply]
set time [dict get $table time]
set edges [core::lock_edges $table]
set ref_rises [dict get $edges ref]
set errors [core::lock_errors $edges $compares]
set before [lrange $errors 0 [expr {$settle - 1}]]
set stepped [lrange $errors $settle end]

# Output periods in each reference cycle from the step on. A cycle's window opens half an output
# period before the injected edge of the last settled compare, so an edge that moves by less than
# that stays in its own cycle.
set settled_edge [lindex $ref_rises $settle]
set injected [lindex [core::injected_after $edges [list $settled_edge]] 0]
set offset [expr {$injected - $settled_edge - $tout / 2}]
set starts [lmap edge [lrange $ref_rises $settle end] {
    expr {$edge + $offset <= [lindex $time end] ? $edge + $offset : [continue]}
}]
if {[catch {measure::cycle_counts [dict get $edges out] $starts} counts]} { sim::fail "output count: $counts" }
if {[catch {measure::lost_cycles $counts $n} lost]} { sim::fail "output count: $lost" }

# What is left of the transistors' own start error at the last compare before the step, when the
# errors before it decay enough to fit
set start_left ""
if {![catch {behav::decay_fit $before} start_fit]} {
    set start_left [behav::settling_left $start_fit [expr {$settle - 1}] [expr {$settle - 1}]]
}

set worst [measure::worst_signed $stepped]
set recovery [measure::recovery $stepped $lock_limit $hold]
set vctrl [dict get $table v(vctrl)]
set vctrl_low [tcl::mathfunc::min {*}[lmap t $time v $vctrl { expr {$t >= $ramp_start ? $v : [continue]} }]]

sim::figure droop_mv $step_mv
sim::figure band $band
sim::figure trim $trim
sim::figure vctrl_start [format %.4f $vstart]
sim::figure model_start_error_ps [format %.3f [expr {$model_start * 1e12}]]
sim::figure settle_compares $settle
sim::figure compares_after $after
sim::figure error_before_ps [format %+.3f [expr {[lindex $before end] * 1e12}]]
sim::figure settling_left_ps [expr {$start_left eq "" ? "none" : [format %.4f [expr {$start_left * 1e12}]]}]
sim::figure worst_error_ps [format %+.3f [expr {$worst * 1e12}]]
sim::figure recovery_compares [expr {$recovery eq "" ? "none" : $recovery}]
sim::figure lost_cycles $lost
sim::figure vctrl_low_v [format %.4f $vctrl_low]
sim::figure cpu_s [sim::cpu_s]
puts stderr "errors before the step (ps): [lmap error $before { format %+.2f [expr {$error * 1e12}] }]"
puts stderr "errors after the step (ps): [lmap error $stepped { format %+.2f [expr {$error * 1e12}] }]"
puts stderr "output periods per reference cycle from the step: $counts"
if {$lost || $recovery eq ""} {
    sim::fail [format "the loop %s after a %g mV step" \
        [expr {$lost ? "lost edges in $lost reference cycles" : "is not back within 10 ps for $hold compares"}] $step_mv]
}
