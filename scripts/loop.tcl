# Closed-loop bench: the whole transistor core locking from a quarter-period error, in the band the logic's search keeps
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] ring.tcl]
source [file join [file dirname [info script]] pump.tcl]
source [file join [file dirname [info script]] behav.tcl]
source [file join [file dirname [info script]] core.tcl]

set folder [sim::folder [core::setting LOOP_RUN loop]]
set vdd [sim::param vdd]
set n [core::setting SIGNOFF_N [core::setting N 16]]
set fref 250e6
set tref [expr {1.0 / $fref}]
set tout [expr {$tref / $n}]
set target [expr {$n * $fref}]

set trim [core::setting LOOP_TRIM [core::trim_preset]]

# Start error in output periods: a quarter period fast at the first compare
set start_ui [core::setting LOOP_START_UI 0.25]

# The lock error is judged over the last 16 compares. spe, spur, power and the arbiter's decisions are
# read over the last four, where what is left of the start error must be under 0.3 ps. Read over the
# last four instead of six settled compares of the same runs at tt, ss and ff, spe moved by at most
# 0.016 ps and the spur by at most 0.3 dB.
set window [core::setting LOOP_WINDOW 16]
set read [core::setting LOOP_READ 4]
set settled_limit 0.3e-12
set fit_settling [core::setting LOOP_FIT 1]

# Band: the logic's search at vpreset, keeping a bit while the band counts at least 4N + 1. Its fast
# end must reach 1.01 of the target and of the start frequency, whichever is higher, so the loop
# can start from either sign. Then the band's tuning curve and the vctrl that starts the ring at the
# start frequency.
set start [core::lock_start $n $fref $start_ui {} [core::setting LOOP_BAND ""] [core::setting LOOP_VSTART ""]]
foreach key {band fast_end points flow fhigh vstart} { set $key [dict get $start $key] }

# A sweep picks the band and start once and hands them to every run
if {[core::setting LOOP_RING_ONLY 0]} {
    sim::figure band $band
    sim::figure vctrl_start [format %.5f $vstart]
    sim::figure cpu_s [sim::cpu_s]
    exit 0
}

# Settled bias for the lock run's .ic: 200 reference cycles at ss, 140 at tt and ff, as in lock_n
lassign [core::bias_start [core::setting LOOP_BIAS_CYCLES [expr {[sim::corner] eq "ss" ? 200 : 140}]]] bias bias_ic

# Model of the same start, band, trim and tuning curve, with its other blocks measured at the corner.
# Its settling sets the lock run's length before any transistor cycle runs: the compares that bring
# the start error down to the 0.3 ps of a settled read (core::settle_compares), then the read window.
set model_compares 60
if {$fit_settling} {
    set settings [dict create band $band n $n trim $trim vctrl $vstart tuning $points compares $model_compares bias $bias]
    if {[catch {behav::step_errors $settings} model_errors]} { sim::fail "model settling: $model_errors" }
    if {[catch {behav::settling_tau $model_errors} tau_planned]} { sim::fail "model settling: $tau_planned" }
}
set compares [core::setting LOOP_COMPARES ""]
if {$compares eq ""} {
    if {!$fit_settling} { sim::fail "a run without the model needs LOOP_COMPARES" }
    set compares [expr {[core::settle_compares $tau_planned [expr {abs($start_ui) * $tout}] $settled_limit] + $read}]
}
set compares [expr {max($compares, $window + 1, $read + 1)}]

# Lock run at a 2 ps step (core::lock_run), from reset to the last compare. Over the first five
# compares at tt a 1 ps step made the ring's errors 1.5 to 2.8 ps larger and cost 28% more CPU, and a
# 3 ps step made them 2.8 to 4.7 ps smaller (start_error_ui 0.02 lower), so the step stays.
set cycles $compares
set tstop [core::lock_stop $cycles $tref]

# Pump bias current: the 24 output units of the bias, as drain currents
set sources [core::bias_units]
set vectors [concat v(xcore.ref) v(xcore.fb_p) v(xcore.mux_p) v(clk_out) v(early) i(vdd) v(vctrl) $sources]
set table [core::lock_run lock "lock run, N $n, band $band, trim $trim" $n $band $trim $tref $vstart $bias_ic $cycles $vectors]

# Edges at vdd/2; the ring's edge is taken where the PFD and the mux see it, on fb_p
set time [dict get $table time]
set half [expr {$vdd / 2}]
set edges [core::lock_edges $table]
set ref_rises [dict get $edges ref]
set out_rises [dict get $edges out]
set out_falls [dict get $edges out_falls]

# Injection errors, one a compare from the second reference edge on, ring early negative
set errors [core::lock_errors $edges $compares]
set start_error [expr {abs([lindex $errors 0]) / $tout}]
set lock_error [measure::worst_abs [lrange $errors end-[expr {$window - 1}] end]]
set pfd_error [measure::mean [lrange $errors end-[expr {$read - 1}] end]]

# What is left of the start error over the read compares, from e_k = c + A r^k fitted to them all
if {[catch {behav::decay_fit $errors} settling]} { sim::fail "transistor settling: $settling" }
set settling_left [behav::settling_left $settling [expr {$compares - $read}] [expr {$compares - 1}]]

# Pump bias over the first reference cycle and over the last one. The loop gain follows it, so the
# two must agree within 1% for the run to show the settled loop from its first compare.
if {[catch {core::bias_current $table $sources} bias_current]} { sim::fail "lock run: $bias_current" }
set first_cycle [lrange $ref_rises 0 1]
set last_cycle [lrange $ref_rises end-1 end]
if {[catch {measure::relative_change $time $bias_current $first_cycle $last_cycle} ibias_change]} { sim::fail $ibias_change }
set ibias_start [measure::mean_between $time $bias_current {*}$first_cycle]
set ibias_end [measure::mean_between $time $bias_current {*}$last_cycle]
if {abs($ibias_change) > 0.01} {
    sim::fail [format "the pump's bias moves from %.3f to %.3f uA over the lock run" [expr {$ibias_start * 1e6}] [expr {$ibias_end * 1e6}]]
}

# The arbiter's decision on each read compare, taken half a reference period after it
set read_edges [lrange $ref_rises end-[expr {$read - 1}] end]
set samples [lmap edge $read_edges { expr {$edge + $tref / 2 < [lindex $time end] ? $edge + $tref / 2 : [continue]} }]
if {[llength $samples] < $read - 1} { sim::fail "only [llength $samples] early decisions after the read compares" }
set early_share [measure::high_share $time [dict get $table v(early)] $samples $half]

# Output cycles in each reference cycle of the lock window, counted at clk_out between injected edges
set count_error [core::count_error $edges [lrange $ref_rises end-$window end] $n]

# Static phase error over the read cycles: the injected period minus the mean of the others in its
# cycle, so a positive one is an injected edge that comes late against the ring's own rhythm
set spe_signed [measure::spe_signed $out_rises [core::injected_after $edges [lrange $ref_rises end-$read end]]]

# Spur and power over the read reference cycles, from reference edge to reference edge
set t0 [lindex $ref_rises end-$read]
set t1 [lindex $ref_rises end]
set spur [measure::spur $out_rises $out_falls $t0 $t1 $fref $n]
set current [measure::mean_between $time [dict get $table i(vdd)] $t0 $t1]

# Settling time constant of the transistors against the model's over the same number of compares
set tau [expr {-1.0 / log([lindex $settling 2])}]
if {$fit_settling} {
    if {$compares > $model_compares} {
        dict set settings compares $compares
        if {[catch {behav::step_errors $settings} model_errors]} { sim::fail "model settling: $model_errors" }
    }
    if {[catch {behav::settling_tau [lrange $model_errors 0 [expr {$compares - 1}]]} tau_model]} { sim::fail "model settling: $tau_model" }
    set model_error [expr {abs($tau_model - $tau) / $tau * 100.0}]
}

sim::figure band $band
sim::figure trim $trim
sim::figure vctrl_start [format %.4f $vstart]
sim::figure fband_low_ghz [format %.4f [expr {$flow / 1e9}]]
sim::figure fband_high_ghz [format %.4f [expr {$fhigh / 1e9}]]
sim::figure compares $compares
sim::figure start_error_ui [format %.4f $start_error]
sim::figure lock_error_ps [format %.3f [expr {$lock_error * 1e12}]]
sim::figure pfd_error_ps [format %.3f [expr {$pfd_error * 1e12}]]
sim::figure early_share [format %.3f $early_share]
sim::figure ibias_start_ua [format %.3f [expr {$ibias_start * 1e6}]]
sim::figure ibias_end_ua [format %.3f [expr {$ibias_end * 1e6}]]
sim::figure bias_supply_ua [format %.3f [expr {-[dict get $bias supply] * 1e6}]]
sim::figure ibias_change_pct [format %+.3f [expr {$ibias_change * 100}]]
sim::figure tau_transistor_cycles [format %.3f $tau]
sim::figure loop_gain [format %.4f [expr {1.0 - exp(-1.0 / $tau)}]]
if {$fit_settling} {
    sim::figure tau_planned_cycles [format %.3f $tau_planned]
    sim::figure tau_model_cycles [format %.3f $tau_model]
    sim::figure model_error_pct [format %.2f $model_error]
}
sim::figure count_error $count_error
sim::figure spe_ps [format %.3f [expr {abs($spe_signed) * 1e12}]]
sim::figure spe_signed_ps [format %.3f [expr {$spe_signed * 1e12}]]
sim::figure spur_dbc [format %.2f $spur]
sim::figure power_mw [format %.4f [expr {$vdd * abs($current) * 1e3}]]
sim::figure settling_left_ps [format %.4f [expr {$settling_left * 1e12}]]
sim::figure sim_ns [format %.1f [expr {$tstop * 1e9}]]
sim::figure cpu_s [sim::cpu_s]
if {$settling_left > $settled_limit} {
    sim::fail [format "spe and spur were read with %.3f ps of the start error left, over the %.1f ps of a settled loop" \
        [expr {$settling_left * 1e12}] [expr {$settled_limit * 1e12}]]
}
