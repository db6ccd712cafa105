# Model bench: the fit to the blocks at the corner, then bandwidth, peaking and cold start of the behavioural loop
if {![namespace exists ::behav]} { source [file join [file dirname [info script]] behav.tcl] }
if {![namespace exists ::ring]} { source [file join [file dirname [info script]] ring.tcl] }
if {![namespace exists ::cosim]} { source [file join [file dirname [info script]] cosim.tcl] }
if {![namespace exists ::drift]} { source [file join [file dirname [info script]] drift.tcl] }

set folder [sim::folder model]
set fref $behav::fref
set vdd [sim::param vdd]
set n_values {14 15 16 17 18}

# Tones of the coarse transfer run, below fref / 2, where the output's images of a tone (k fref +- f)
# fall on no other tone. The fit takes them all at once, so the window need not hold a period of 1 MHz.
set tones {1e6 2e6 5e6 10e6 20e6 40e6 80e6 110e6 120e6}
set window 0.5e-6
set refine_window 0.2e-6
set amplitude 6e-12

# Drift the design holds after lock: 2% of the supply and 40 degrees, each either way. The gains
# come from the transistor ring at the band kept for N = 16, by 10 mV and 10 degrees either side of
# the corner at the middle of the fine range.
set held_supply_mv [expr {0.02 * $vdd * 1000}]
set held_degrees 40
set delta_mv 10
set delta_degrees 10

# A cold start still unlocked after 2.5 us has missed the specification's 2 us anyway, and the
# limit keeps such a run short.
set cold_cycles 625

# The logic and the co-simulation shim come first, since every model run preloads the shim
if {[catch {cosim::compile $folder} cosim::vvp]} { sim::fail "co-simulation build: $cosim::vvp" }
set behav::preload [cosim::shim $folder]

# fit and its parameters
set fit [behav::fit $n_values]
behav::write_params $fit [file join $folder model_params.sp]
sim::figure vpreset_v [format %.4f [dict get $fit vpreset]]
sim::figure tau_bias_ns [format %.2f [expr {[dict get $fit tau_bias] * 1e9}]]
sim::figure tau_vpreset_ns [format %.2f [expr {[dict get $fit tau_vpreset] * 1e9}]]
sim::figure ibias_ua [format %.3f [expr {[dict get $fit ibias] * 1e6}]]
sim::figure i_up_ua [format %.3f [expr {[dict get $fit i_up] * 1e6}]]
sim::figure i_dn_ua [format %.3f [expr {[dict get $fit i_dn] * 1e6}]]
sim::figure pump_top_v [format %.4f [dict get $fit v_top]]
sim::figure pump_bottom_v [format %.4f [dict get $fit v_bottom]]
sim::figure bleed_zero_na [format %+.3f [expr {[dict get $fit i_bleed_zero] * 1e9}]]
sim::figure bleed_source_lsb_na [format %.3f [expr {[dict get $fit i_bleed_source] * 1e9}]]
sim::figure bleed_sink_lsb_na [format %.3f [expr {[dict get $fit i_bleed_sink] * 1e9}]]
sim::figure cint_ff [format %.1f [expr {[dict get $fit cint] * 1e15}]]
sim::figure r_preset_kohm [format %.3f [expr {[dict get $fit r_preset] / 1e3}]]
foreach n $n_values {
    set code [behav::ramp_code $n]
    sim::figure ref_rise_n${n}_ps [format %.3f [expr {[dict get $fit t_ref_rise_$code] * 1e12}]]
    sim::figure ref_fall_n${n}_ps [format %.3f [expr {[dict get $fit t_ref_fall_$code] * 1e12}]]
    sim::figure pre_end_n${n}_ps [format %.3f [expr {[dict get $fit t_pre_end_$code] * 1e12}]]
}
sim::figure pre_start_ps [format %.3f [expr {[dict get $fit t_pre_start] * 1e12}]]
sim::figure clk_ref_rise_ps [format %.3f [expr {[dict get $fit t_clk_rise] * 1e12}]]
sim::figure clk_ref_fall_ps [format %.3f [expr {[dict get $fit t_clk_fall] * 1e12}]]
sim::figure force_cut_ps [format %.3f [expr {[dict get $fit t_cut] * 1e12}]]
sim::figure mux_fb_ps [format %.3f [expr {[dict get $fit t_mux_fb] * 1e12}]]
sim::figure mux_ref_ps [format %.3f [expr {[dict get $fit t_mux_ref] * 1e12}]]
sim::figure arbiter_offset_ps [format %+.3f [expr {[dict get $fit t_arbiter] * 1e12}]]
sim::figure pfd_reset_ps [format %.2f [expr {[dict get $fit t_reset] * 1e12}]]
sim::figure ring_t_fixed_ps [format %.3f [expr {[dict get $fit t_fixed] * 1e3}]]
sim::figure ring_t_gain [format %.4f [dict get $fit t_gain]]

# Bands the logic's search keeps at vpreset, each measured at every point of its curve by the fit
set vpreset [dict get $fit vpreset]
foreach n $n_values {
    set kept($n) [behav::search_band $fit $n $vpreset]
    sim::figure band_n$n $kept($n)
}
set curves [dict get [dict get $fit table] curves]
set kappas [dict create]
foreach band [lsort -integer -unique [lmap n $n_values { set kept($n) }]] {
    if {[catch {ring::segment_kappas $behav::points [lindex $curves $band]} segments]} { sim::fail "kappa over the fine range: $segments" }
    dict set kappas $band $segments
}
if {[catch {ring::kappa_spread $kappas} spread]} { sim::fail "kappa over the fine range: $spread" }
sim::figure kappa_spread [format %.4f [lindex $spread 0]]
set cpu_fit [sim::cpu_s]
sim::figure cpu_fit_s $cpu_fit

# Drift gains of the transistor ring and the drift held, in percent of frequency
set middle [behav::middle]
set drift_band $kept(16)
set centre [behav::table_frequency $fit $drift_band $middle]
set floor [expr {0.9 * $centre}]
foreach {name variation} [list supply_low [dict create supply_mv -$delta_mv] supply_high [dict create supply_mv $delta_mv] \
        cold [dict create degrees -$delta_degrees] hot [dict create degrees $delta_degrees]] {
    set drifted($name) [ring::frequency $drift_band $middle 16 $floor $variation]
}
if {[catch {
    set per_mv [drift::gain $drifted(supply_low) $centre $drifted(supply_high) $delta_mv]
    set per_degree [drift::gain $drifted(cold) $centre $drifted(hot) $delta_degrees]
    set held [expr {[drift::total $per_mv $per_degree $held_supply_mv $held_degrees] / 100.0}]
} message]} { sim::fail "drift gains: $message" }
sim::figure drift_band $drift_band
sim::figure drift_per_mv_pct [format %+.4f $per_mv]
sim::figure drift_per_degree_pct [format %+.4f $per_degree]
sim::figure drift_held_pct [format %.3f [expr {$held * 100}]]
set cpu_drift [sim::cpu_s]
sim::figure cpu_drift_s [format %.1f [expr {$cpu_drift - $cpu_fit}]]

# Each N runs in its kept band with trim 0, at the lock point and at both ends of the drift held.
# A drifted ring is the table's scaled by fscale, so the loop settles where the table runs at
# N fref / fscale: lower in vctrl for a ring drifted fast (drift_low), higher for one drifted slow.
# Peaking is measured at the point of largest loop gain only, where it is largest.
foreach n $n_values {
    set band $kept($n)
    set best ""
    foreach {point scale} [list lock 1.0 drift_low [expr {1.0 + $held}] drift_high [expr {1.0 - $held}]] {
        if {[catch {behav::table_vctrl $fit $band [expr {$n * $fref / $scale}]} vctrl]} { sim::fail "N = $n, $point: $vctrl" }
        set knobs "fscale=$scale"
        set g [dict get [behav::step_gain step_n${n}_$point $fit $band $n 80e-12 10 24 $knobs $vctrl] g]
        sim::figure vctrl_n${n}_$point [format %.4f $vctrl]
        sim::figure kappa_n${n}_$point [format %.4f [behav::table_kappa $fit $band $vctrl]]
        sim::figure loop_gain_n${n}_$point [format %.4f $g]
        sim::figure bw_n${n}_${point}_mhz [format %.3f [expr {[behav::bandwidth $g $fref] / 1e6}]]
        sim::figure bw_mhz [format %.3f [expr {[behav::bandwidth $g $fref] / 1e6}]]
        if {$best eq "" || $g > [lindex $best 1]} { set best [list $point $g $vctrl $knobs] }
    }

    # transfer at the largest gain: the coarse tones, then four tones around the largest on a 1 MHz grid
    lassign $best point g vctrl knobs
    set magnitudes [behav::transfer_run transfer_n$n $fit $band $n $tones $window $amplitude 100e-9 $knobs $vctrl]
    set extra [behav::refine $tones $magnitudes 1e6 [expr {$fref / 2}]]
    set refined [behav::transfer_run refine_n$n $fit $band $n $extra $refine_window $amplitude 100e-9 $knobs $vctrl]
    set peak 0.0
    foreach frequency [concat $tones $extra] magnitude [concat $magnitudes $refined] {
        if {$magnitude > $peak} { set peak $magnitude; set peak_frequency $frequency }
    }
    sim::figure peaking_vctrl_n$n [format %.4f $vctrl]
    sim::figure peaking_db [format %.3f [expr {20.0 * log10($peak)}]]
    sim::figure peak_mhz_n$n [format %.2f [expr {$peak_frequency / 1e6}]]
    foreach frequency [concat $tones $extra] magnitude [concat $magnitudes $refined] {
        puts [format "transfer_n%d_%dkhz_db = %.3f" $n [expr {round($frequency / 1e3)}] [expr {20.0 * log10($magnitude)}]]
    }
}
set cpu_loop [sim::cpu_s]
sim::figure cpu_loop_s [format %.1f [expr {$cpu_loop - $cpu_drift}]]

# Cold start from reset to lock, mdll_ctrl in co-simulation. lock_time is read where lock is high and the
# model's injection error is inside the lock row's 10 ps; lock_flag is where lock rose.
foreach n $n_values {
    if {[catch {cosim::lock_time $fit $n $cold_cycles} cold]} { sim::fail "cold start at N = $n: $cold" }
    sim::figure lock_flag_n${n}_us [format %.3f [dict get $cold flag_us]]
    sim::figure lock_flag_error_n${n}_ps [format %+.3f [dict get $cold flag_error_ps]]
    sim::figure lock_time_n${n}_us [format %.3f [dict get $cold lock_us]]
    sim::figure lock_time_us [format %.3f [dict get $cold lock_us]]
}
sim::figure cpu_cold_s [format %.1f [expr {[sim::cpu_s] - $cpu_loop}]]

sim::figure cpu_s [sim::cpu_s]
