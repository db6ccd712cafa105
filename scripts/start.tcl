# Lock bench in the logic's own start order: the ring free at vpreset in the searched band, injection, then preset's release with the pump
source [file join [file dirname [info script]] sim.tcl]
source [file join [file dirname [info script]] measure.tcl]
source [file join [file dirname [info script]] ring.tcl]
source [file join [file dirname [info script]] pump.tcl]
source [file join [file dirname [info script]] behav.tcl]
source [file join [file dirname [info script]] core.tcl]

namespace eval start {
    # Reference cycles from enb's fall to inj_en's rise in a cold start that keeps a band bit: 24 of
    # bias_settle's reset value and 217 of the band search. The bias runs them with preset high before
    # the core's run.
    variable bias_cycles 241

    # The logic changes inj_en, preset and cp_en on clk_ref's falling edge, a few inverters after
    # ref_in's fall and a flop's delay later
    variable output_delay 100e-12

    # Reference cycles of the inject state, from inj_en's rise to preset's fall and cp_en's rise
    variable inject_cycles 2

    # Compares from cp_en's rise to the trim's start, loop_settle's reset value. The lock error is read
    # over the last 16. Read over compares 13 to 28 instead, it was 10.02 ps at ss, N = 18.
    variable compares 32
    variable window 16

    # Trap steps of the core's run, tried in turn. At ff the run stopped on a too small time step at
    # ref_in in three of six runs at 2.5 ps, 69.7 to 121.5 ns in, and then ran again at 2 ps from the
    # start, so ff runs at 2 ps alone. At tt and ss 4 ps ran through at N = 14 and 18.
    variable steps {tt {4e-12 3e-12 2e-12} ss {4e-12 3e-12 2e-12} ff {2e-12}}
}

# Trap steps to try for the core's run at CORNER, in turn
proc start::steps {corner} {
    variable steps
    if {![dict exists $steps $corner]} { return [list 2e-12] }
    return [dict get $steps $corner]
}

# Times of the run for a reference period TREF: inj_en's rise on the falling edge of the first
# reference cycle, preset's fall and cp_en's rise INJECT_CYCLES later, the index of the first
# reference edge after that (the first compare with the pump on; edge 0 is the one at core::first)
# and the stop, half a nanosecond after the last of COMPARES compares
proc start::times {tref compares} {
    variable output_delay
    variable inject_cycles
    if {![string is double -strict $tref] || !($tref > 0 && $tref < Inf)} { error "start::times: \"$tref\" is not a reference period" }
    if {![string is integer -strict $compares] || $compares < 1} { error "start::times: \"$compares\" is not a compare count" }
    set inject [expr {$core::first + $tref / 2 + $output_delay}]
    set release [expr {$inject + $inject_cycles * $tref}]
    set first_compare [expr {int(floor(($release - $core::first) / $tref)) + 1}]
    set stop [expr {$core::first + ($first_compare + $compares - 1) * $tref + 0.5e-9}]
    return [dict create inject $inject release $release first_compare $first_compare stop $stop]
}

# Sources of the run: the reference from core::first, reset released at 1 ns, enb low, inj_en, preset
# and cp_en at TIMES (start::times), vctrl at VPRESET and the bias at its state after preset (BIAS_IC)
proc start::controls {tref times vpreset bias_ic} {
    set inject [dict get $times inject]
    set release [dict get $times release]
    return [join [list \
        "vsrc src 0 pulse(0 {vdd} [expr {$core::first - 10e-12}] 20p 20p [expr {$tref / 2 - 20e-12}] $tref)" \
        "rsrc src ref_in {200*rpass}" \
        [format "vinj inj_en 0 pwl(0 0 %.6e 0 %.6e {vdd})" $inject [expr {$inject + 20e-12}]] \
        [format "vpre preset 0 pwl(0 {vdd} %.6e {vdd} %.6e 0)" $release [expr {$release + 20e-12}]] \
        [format "vcpen cp_en 0 pwl(0 0 %.6e 0 %.6e {vdd})" $release [expr {$release + 20e-12}]] \
        "venb enb 0 0" "vrst rstb 0 pwl(0 0 1n 0 1.02n {vdd})" \
        ".ic v(vctrl)=$vpreset" $bias_ic] \n]
}

# Start of the free ring in output periods TOUT at the first compare, ring fast positive: N of its
# periods, taken from its RISES between FROM and TO, against N output periods
proc start::free_start {rises from to n tout} {
    measure::require_increasing free_start rises $rises
    measure::require_numbers free_start "window and period" [list $from $to $tout]
    if {![string is integer -strict $n] || $n < 1} { error "start::free_start: N must be a positive integer, got \"$n\"" }
    if {!($tout > 0)} { error "start::free_start: the output period $tout is not positive" }
    set inside [lmap rise $rises { if {$rise < $from || $rise > $to} continue; set rise }]
    if {[llength $inside] < 3} { error "start::free_start: [llength $inside] ring rises between $from and $to s, at least 3 needed" }
    set period [expr {([lindex $inside end] - [lindex $inside 0]) / ([llength $inside] - 1)}]
    return [expr {$n * ($tout - $period) / $tout}]
}

# The bench runs only when this script is run, not when a test sources it
if {![info exists ::argv0] || [file normalize [info script]] ne [file normalize $::argv0]} return

set n [core::setting SIGNOFF_N [core::setting N 14]]
if {![string is integer -strict $n] || $n < 14 || $n > 18} { sim::fail "N = \"$n\" is outside the 14 to 18 the design divides by" }
set folder [sim::folder [core::setting START_RUN start]/n$n]
set vdd [sim::param vdd]
set half [expr {$vdd / 2}]
set fref 250e6
set tref [expr {1.0 / $fref}]
set tout [expr {$tref / $n}]
set trim 0
set compares [core::setting START_COMPARES $start::compares]
set window $start::window
if {![string is integer -strict $compares] || $compares <= $window} { sim::fail "START_COMPARES must be a count over $window, got \"$compares\"" }
set times [start::times $tref $compares]

# Band from the logic's search at vpreset
set band [core::search_band $n $fref]

# Bias after the cold start's cycles with preset high all along
lassign [core::bias_start $start::bias_cycles $start::bias_cycles] bias bias_ic
set vpreset [dict get $bias vpreset]

# The whole core, at the next step after a stall
set sources [core::bias_units]
set vectors [concat v(ref_in) v(xcore.ref) v(xcore.fb_p) v(xcore.mux_p) v(clk_out) v(early) v(vctrl) $sources]
set controls [start::controls $tref $times $vpreset $bias_ic]
set table stalled
set steps [core::setting START_STEP [start::steps [sim::corner]]]
foreach step $steps {
    set name [expr {$step == [lindex $steps 0] ? "start" : "start_[core::step_text $step]"}]
    set table [core::run $name "start in the logic's order, N $n, band $band, trim $trim" $n $band $trim $controls \
        [dict get $times stop] $vectors "{vdd}" $step report]
    if {$table ne "stalled"} break
}
if {$table eq "stalled"} { sim::fail "the run stopped on a too small time step at every step tried" }
set time [dict get $table time]
set edges [core::lock_edges $table]
set ref_rises [dict get $edges ref]
if {[catch {measure::crossings $time [dict get $table v(ref_in)] $half rise} in_rises]} { sim::fail "ref_in: $in_rises" }

# Compares from the first with the pump on. An error is the ring's edge minus ref's, the nearest ring
# edge taken, so an error of over half an output period reads on the other side.
set first [dict get $times first_compare]
set compare_edges [lrange $ref_rises $first [expr {$first + $compares - 1}]]
if {[llength $compare_edges] != $compares} { sim::fail "[llength $compare_edges] reference edges after preset's release, $compares were due" }
if {[catch {measure::injection_errors [dict get $edges fb] $compare_edges} errors]} { sim::fail "errors: $errors" }
if {[llength $errors] != $compares} { sim::fail "[llength $errors] compares read, $compares were due" }
set lock_error [measure::worst_abs [lrange $errors end-[expr {$window - 1}] end]]

# Output cycles in every reference cycle from the first injection on
set count_error [core::count_error $edges [lrange $ref_rises 1 end] $n]

# The free ring before inj_en, from half a nanosecond after reset
if {[catch {start::free_start [dict get $edges fb] 1.5e-9 [dict get $times inject] $n $tout} free_start]} { sim::fail $free_start }

# ref's delay after ref_in and the pump's bias, over the compares' reference cycles, against the
# last edge and the last reference period before preset's release
if {[catch {measure::delays_after $in_rises $ref_rises} delays]} { sim::fail "ref after ref_in: $delays" }
set release [dict get $times release]
set last_held [lsearch -bisect -real $in_rises $release]
if {$last_held < 1 || $last_held + $compares >= [llength $delays]} { sim::fail "ref_in has too few rises around preset's release" }
set delay_before [lindex $delays $last_held]
set delay_shifts [lmap delay [lrange $delays $last_held+1 [expr {$last_held + $compares}]] { expr {$delay - $delay_before} }]
if {[catch {core::bias_current $table $sources} bias_current]} { sim::fail "core run: $bias_current" }
set ibias_before [measure::mean_between $time $bias_current [expr {$release - $tref}] $release]
set cycles [lrange $in_rises $last_held+1 [expr {$last_held + $compares}]]
set ibias_shifts [lmap from [lrange $cycles 0 end-1] to [lrange $cycles 1 end] {
    expr {[measure::mean_between $time $bias_current $from $to] / $ibias_before - 1}
}]
set ibias_end [measure::mean_between $time $bias_current {*}[lrange $cycles end-1 end]]

# The arbiter's decision half a reference period after each compare of the window
set samples [lmap edge [lrange $compare_edges end-[expr {$window - 1}] end] { expr {$edge + $tref / 2 < [lindex $time end] ? $edge + $tref / 2 : [continue]} }]
set early_share [measure::high_share $time [dict get $table v(early)] $samples $half]

# Each compare's readings, for a look at the transient
set handle [open [file join $folder compares.txt] w]
puts $handle "# compare error_ps ref_delay_shift_ps ibias_shift_pct"
for {set index 0} {$index < $compares} {incr index} {
    set shift [lindex $ibias_shifts $index]
    puts $handle [format "%d %.3f %.3f %s" [expr {$index + 1}] [expr {[lindex $errors $index] * 1e12}] \
        [expr {[lindex $delay_shifts $index] * 1e12}] [expr {$shift eq "" ? "-" : [format %.3f [expr {$shift * 100}]]}]]
}
close $handle

sim::figure band $band
sim::figure trim $trim
sim::figure vpreset [format %.4f $vpreset]
sim::figure core_step_ps [format %g [expr {$step * 1e12}]]
sim::figure free_start_ui [format %+.4f $free_start]
sim::figure compares $compares
sim::figure first_error_ps [format %+.3f [expr {[lindex $errors 0] * 1e12}]]
sim::figure lock_error_ps [format %.3f [expr {$lock_error * 1e12}]]
sim::figure count_error $count_error
sim::figure early_share [format %.3f $early_share]
sim::figure ref_delay_ps [format %.3f [expr {$delay_before * 1e12}]]
sim::figure ref_delay_shift_ps [format %+.3f [expr {[measure::worst_signed $delay_shifts] * 1e12}]]
sim::figure ibias_before_ua [format %.3f [expr {$ibias_before * 1e6}]]
sim::figure ibias_end_ua [format %.3f [expr {$ibias_end * 1e6}]]
sim::figure ibias_shift_pct [format %+.3f [expr {[measure::worst_signed $ibias_shifts] * 100}]]
sim::figure vctrl_end [format %.4f [lindex [dict get $table v(vctrl)] end]]
sim::figure sim_ns [format %.1f [expr {[dict get $times stop] * 1e9}]]
sim::figure cpu_s [sim::cpu_s]
