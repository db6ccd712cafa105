# Lock bench at one N (signoff runs it at N = 14 and 18): the model fitted at the corner settling from a
# quarter-period start of each sign, and ten reference cycles of the whole transistor core started near
# lock, in the band the logic's search keeps
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] ring.tcl]
source [file join [file dirname [info script]] pump.tcl]
source [file join [file dirname [info script]] behav.tcl]
source [file join [file dirname [info script]] core.tcl]

namespace eval lock_n {
    # Trap steps of the transistor run, tried in turn. At ff (-40 C) the core stops on a too small time
    # step at 3 and 4 ps where ref and refb switch, 2.0 to 2.6 ns into the run, and runs through at
    # 2.5 ps. At tt, N = 18, 4 ps stopped the same way 2.49 ns in from vctrl 0.3506 V, and 3 ps ran
    # through. The last step is the loop bench's 2 ps.
    variable core_steps {tt {4e-12 3e-12 2e-12} ss {4e-12 3e-12 2e-12} ff {2.5e-12 2e-12}}
    variable fallback_step 2e-12

    # Start errors in output periods, positive for a ring running fast (its edge early at the first
    # compare, an injection error of minus the start). The model settles from a quarter period of each
    # sign. The transistors start about a twentieth of a period off, fast at N = 14 and slow at N = 18,
    # so that both signs run on transistors at every corner; any other N starts fast up to 16, slow above.
    variable model_starts {fast 0.25 slow -0.25}
    variable core_start 0.05

    # The core's ring meets its first compare earlier than the ring run at vstart predicts, even with
    # both at the same step: by 0.55 and 4.70 ps at tt (N = 14 and 18), 4.45 and 6.02 at ss and 1.59
    # and 3.00 at ff. The start is asked of the curve with their mean of 3.4 ps folded in, so a slow
    # start at N = 18 is not shrunk to under half of what is set.
    variable early_arrival 3.4e-12

    # Reference cycles of the bias's settling run (core::bias_start), of which preset holds the first
    # 50. The OTA holds the bias from enable, so preset's release moves nothing there. After 120 cycles
    # ibias was within 0.003% and the nodes within 5 uV of their values after 200 at ss, the slowest
    # corner, and within 0.001% and 1 uV at tt and ff (behav::bias_settling, run once at 120 and 200
    # cycles when the bias's preset assist was taken out).
    variable bias_cycles {tt 140 ss 200 ff 140}
}

# Trap steps to try for the transistor run at CORNER, in turn
proc lock_n::core_steps {corner} {
    variable core_steps
    variable fallback_step
    if {![dict exists $core_steps $corner]} { return [list $fallback_step] }
    return [dict get $core_steps $corner]
}

# Start asked of the tuning curve for a first compare START_UI off, at an output period of TOUT
proc lock_n::curve_start {start_ui tout} {
    variable early_arrival
    foreach value [list $start_ui $tout] {
        if {![string is double -strict $value] || !(abs($value) < Inf)} { error "lock_n::curve_start: \"$value\" is not a number" }
    }
    if {!($tout > 0)} { error "lock_n::curve_start: the output period $tout is not positive" }
    return [expr {$start_ui - $early_arrival / $tout}]
}

# Transistor run's start at N, in output periods, ring fast positive
proc lock_n::core_start {n} {
    variable core_start
    if {![string is integer -strict $n] || $n < 2} { error "lock_n::core_start: N must be an integer of at least 2, got \"$n\"" }
    return [expr {$n <= 16 ? $core_start : -$core_start}]
}

# Compares a settling run needs, from the decay c + A r^k fitted to it (FIT as {c A r}): the first
# compare k at which |A| r^k, what is left of the start, is at most LIMIT, then WINDOW compares read
# from k on. That is ceil(tau ln(|A| / LIMIT)) + WINDOW with the model's time constant tau = -1 / ln r,
# and WINDOW alone for a start already under LIMIT.
proc lock_n::settle_compares {fit limit window} {
    behav::require_list settle_compares fit $fit 3
    if {[llength $fit] != 3} { error "lock_n::settle_compares: the fit must be {c A r}, got \"$fit\"" }
    lassign $fit offset amplitude ratio
    if {!($ratio > 0 && $ratio < 1)} { error "lock_n::settle_compares: ratio $ratio does not decay" }
    if {!([string is double -strict $limit] && $limit > 0)} { error "lock_n::settle_compares: limit \"$limit\" is not positive" }
    if {![string is integer -strict $window] || $window < 1} { error "lock_n::settle_compares: window \"$window\" is not a compare count" }
    if {abs($amplitude) <= $limit} { return $window }
    set tau [expr {-1.0 / log($ratio)}]
    return [expr {int(ceil($tau * log(abs($amplitude) / $limit))) + $window}]
}

# The bench runs only when this script is run, not when a test sources it
if {![info exists ::argv0] || [file normalize [info script]] ne [file normalize $::argv0]} return

set n [core::setting SIGNOFF_N [core::setting N 14]]
if {![string is integer -strict $n] || $n < 14 || $n > 18} { sim::fail "N = \"$n\" is outside the 14 to 18 the design divides by" }
set folder [sim::folder [core::setting LOCK_N_RUN lock_n]/n$n]
set fref 250e6
set tref [expr {1.0 / $fref}]
set tout [expr {$tref / $n}]
set trim [core::trim_preset]

# The lock error is read over the last 16 compares of each settling run, after the start has come down
# to 0.3 ps, the settled read of the loop bench. A settling run is first run for MODEL_COMPARES and
# run again, longer, when its own decay asks for more.
set window 16
set settled_limit 0.3e-12
set model_compares [core::setting LOCK_N_MODEL_COMPARES 48]

# The model runs with the transistors' trim preset, as the loop bench's model does
set model_trim [core::setting LOCK_N_MODEL_TRIM $trim]

# Ten reference cycles of the transistor core from the first injection: ten compares
set cycles [core::setting LOCK_N_CYCLES 10]
set start_ui [core::setting LOCK_N_START_UI [lock_n::core_start $n]]

# Band from the logic's search, its tuning curve and the vctrl that starts the ring START_UI off. The
# band's fast end must reach the quarter-period fast start of the model's runs too, so that both runs
# start inside the measured curve. The ring run that sets vctrl is made at the transistor run's step,
# so that the start carries the same stretch of the ring's period as the run (core::scaled_crossing).
set steps [core::setting LOCK_N_STEP [lock_n::core_steps [sim::corner]]]
set curve_ui [lock_n::curve_start $start_ui $tout]
set start [core::lock_start $n $fref $curve_ui [dict values $lock_n::model_starts] {} {} [lindex $steps 0]]
foreach key {band points flow fhigh vstart fast_end fstart} { set $key [dict get $start $key] }
set cpu_ring [sim::cpu_s]

# Settled bias for the transistor run's .ic, and for the model's fit
set bias_cycles 200
if {[dict exists $lock_n::bias_cycles [sim::corner]]} { set bias_cycles [dict get $lock_n::bias_cycles [sim::corner]] }
set bias_cycles [core::setting LOCK_N_BIAS_CYCLES $bias_cycles]
lassign [core::bias_start $bias_cycles] bias bias_ic
set cpu_bias [sim::cpu_s]

# Model fitted at the corner: the blocks, the band's own tuning curve from the transistor ring, and
# the model ring's calibration, as the loop bench's model
if {[catch {behav::band_fit $band $n $points $bias} fit]} { sim::fail "model fit: $fit" }
set cpu_fit [sim::cpu_s]

# Settling runs, the ring early by a quarter period (fast) and late by one (slow) at the first compare.
# The decay c + A r^k fitted to a run sizes it (lock_n::settle_compares); a run found too short is run
# again at the size it asked for and fitted again, at most twice. The run is then read over its first
# COMPARES compares, and the fit that sized it leaves at most 0.3 ps of the start over their last 16.
set model [dict create]
foreach {sign ui} $lock_n::model_starts {
    set settings [dict create band $band n $n trim $model_trim fit $fit start_error [expr {-$ui * $tout}] compares $model_compares]
    for {set round 0} {1} {incr round} {
        if {[catch {behav::step_errors $settings} errors]} { sim::fail "model settling, $sign start: $errors" }
        if {[catch {behav::decay_fit $errors} decay]} { sim::fail "model settling, $sign start: $decay" }
        if {[catch {lock_n::settle_compares $decay $settled_limit $window} compares]} { sim::fail "model settling, $sign start: $compares" }
        if {$compares <= [llength $errors]} break
        if {$round == 2} { sim::fail "model settling, $sign start: still asks for $compares compares after a run of [llength $errors]" }
        dict set settings compares $compares
    }
    set errors [lrange $errors 0 [expr {$compares - 1}]]
    set left [behav::settling_left $decay [expr {$compares - $window}] [expr {$compares - 1}]]
    if {$left > $settled_limit} {
        sim::fail [format "model settling, %s start: %.3f ps of the start left over the read compares" $sign [expr {$left * 1e12}]]
    }
    dict set model $sign [dict create errors $errors compares $compares run [dict get $settings compares] \
        tau [expr {-1.0 / log([lindex $decay 2])}] settled [lindex $decay 0] \
        lock_error [measure::worst_abs [lrange $errors end-[expr {$window - 1}] end]] left $left]
}
set lock_error [tcl::mathfunc::max {*}[lmap sign [dict keys $model] { dict get $model $sign lock_error }]]
set tau_model [tcl::mathfunc::max {*}[lmap sign [dict keys $model] { dict get $model $sign tau }]]
set cpu_model [sim::cpu_s]

# Ten reference cycles of the whole transistor core (core::lock_run), from the bias's settled state
# and START_UI off. A step at which the ring run or the core stalls passes to the next, with the start
# set again at that step.
set vectors {v(xcore.ref) v(xcore.fb_p) v(xcore.mux_p) v(clk_out)}
set table stalled
foreach step $steps {
    if {$step != [lindex $steps 0]} { set vstart [core::start_vctrl $band $n $points $fast_end $fstart $step] }
    if {$vstart eq "stalled"} continue
    set name [expr {$step == [lindex $steps 0] ? "lock" : "lock_[core::step_text $step]"}]
    set table [core::lock_run $name "near-lock run, N $n, band $band, trim $trim, start $start_ui UI" $n $band $trim $tref $vstart \
        $bias_ic $cycles $vectors "{vdd}" $step report]
    if {$table ne "stalled"} break
}
if {$table eq "stalled"} { sim::fail "the transistor run stopped on a too small time step at [join [lmap step $steps { core::step_text $step }] {, }]" }
set core_step $step
set edges [core::lock_edges $table]
set errors [core::lock_errors $edges $cycles]

# Output cycles in each of the ten reference cycles, counted at clk_out between the injected edges that
# follow the reference edges, from the first injection to the last compare
set count_error [core::count_error $edges [lrange [dict get $edges ref] 0 $cycles] $n]

# Share of the start removed over the run: 100 * (1 - e_last / e_first), e_first the injection error
# (fb_p rise minus ref rise) at the first compare and e_last the one at the last (the tenth), signed.
# It is positive when the error shrinks toward zero and negative when it grows (measure::correction_pct).
if {[catch {measure::correction_pct $errors} correction]} { sim::fail "correction: $correction" }

# The start as the first compare saw it, in output periods, ring fast positive like START_UI. A start
# seen on the other side would leave one sign unseen on transistors.
set start_error [expr {-[lindex $errors 0] / $tout}]
if {!($start_error * $start_ui > 0)} {
    sim::fail [format "the first compare sees the start at %+.4f UI, not on the side of the %+.4f UI set" $start_error $start_ui]
}
set cpu_core [sim::cpu_s]

sim::figure band $band
sim::figure trim $trim
sim::figure model_trim $model_trim
sim::figure fband_low_ghz [format %.4f [expr {$flow / 1e9}]]
sim::figure fband_high_ghz [format %.4f [expr {$fhigh / 1e9}]]
foreach sign [dict keys $model] {
    sim::figure compares_$sign [dict get $model $sign compares]
    sim::figure tau_${sign}_cycles [format %.3f [dict get $model $sign tau]]
    sim::figure start_${sign}_ui [format %+.4f [expr {-[lindex [dict get $model $sign errors] 0] / $tout}]]
    sim::figure left_${sign}_ps [format %.4f [expr {[dict get $model $sign left] * 1e12}]]
    sim::figure settled_${sign}_ps [format %+.3f [expr {[dict get $model $sign settled] * 1e12}]]
    sim::figure lock_error_${sign}_ps [format %.3f [expr {[dict get $model $sign lock_error] * 1e12}]]
}
sim::figure tau_model_cycles [format %.3f $tau_model]
sim::figure lock_error_ps [format %.3f [expr {$lock_error * 1e12}]]
sim::figure vctrl_start [format %.4f $vstart]
sim::figure core_step_ps [format %.1f [expr {$core_step * 1e12}]]
sim::figure cycles $cycles
sim::figure start_ui [format %+.4f $start_ui]
sim::figure curve_start_ui [format %+.4f $curve_ui]
sim::figure start_error_ui [format %+.4f $start_error]
sim::figure first_error_ps [format %+.3f [expr {[lindex $errors 0] * 1e12}]]
sim::figure last_error_ps [format %+.3f [expr {[lindex $errors end] * 1e12}]]
sim::figure correction_pct [format %.2f $correction]
sim::figure count_error $count_error
sim::figure bias_cycles $bias_cycles
sim::figure cpu_ring_s [format %.1f $cpu_ring]
sim::figure cpu_bias_s [format %.1f [expr {$cpu_bias - $cpu_ring}]]
sim::figure cpu_fit_s [format %.1f [expr {$cpu_fit - $cpu_bias}]]
sim::figure cpu_model_s [format %.1f [expr {$cpu_model - $cpu_bias}]]
sim::figure cpu_core_s [format %.1f [expr {$cpu_core - $cpu_model}]]
sim::figure cpu_s [sim::cpu_s]
