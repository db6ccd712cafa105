# Model bench: the fit to the blocks at the corner, then bandwidth, peaking and cold start of the behavioural loop
if {![namespace exists ::behav]} { source [file join [file dirname [info script]] behav.tcl] }
if {![namespace exists ::cosim]} { source [file join [file dirname [info script]] cosim.tcl] }

set folder [sim::folder model]
set fref $behav::fref

# Tones of the coarse transfer run, below fref / 2, where the output's images of a tone (k fref +- f)
# fall on no other tone. The fit takes them all at once, so the window need not hold a period of 1 MHz.
set tones {1e6 2e6 5e6 10e6 20e6 40e6 80e6 110e6 120e6}
set window 0.5e-6
set refine_window 0.2e-6
set amplitude 6e-12

# A cold start still unlocked after 2.5 us has missed the specification's 2 us anyway, and the
# limit keeps such a run short.
set cold_cycles 625

# fit and its parameters
set fit [behav::fit]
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
sim::figure mux_fb_ps [format %.3f [expr {[dict get $fit t_mux_fb] * 1e12}]]
sim::figure mux_ref_ps [format %.3f [expr {[dict get $fit t_mux_ref] * 1e12}]]
sim::figure arbiter_offset_ps [format %+.3f [expr {[dict get $fit t_arbiter] * 1e12}]]
sim::figure pfd_reset_ps [format %.2f [expr {[dict get $fit t_reset] * 1e12}]]
sim::figure ring_t_fixed_ps [format %.3f [expr {[dict get $fit t_fixed] * 1e3}]]
sim::figure ring_t_gain [format %.4f [dict get $fit t_gain]]
set cpu_fit [sim::cpu_s]
sim::figure cpu_fit_s $cpu_fit

# Each N runs in the band that the logic's search keeps at vpreset, with trim 0, from the vctrl at
# which the table runs at N fref
foreach n {14 16 18} {
    set band [behav::search_band $fit $n [dict get $fit vpreset]]
    set vctrl [behav::lock_vctrl $fit $band $n]

    # bandwidth from a phase step
    set step [behav::step_gain step_n$n $fit $band $n]
    set g [dict get $step g]

    # transfer: the coarse tones, then four tones around the largest on a 1 MHz grid
    set magnitudes [behav::transfer_run transfer_n$n $fit $band $n $tones $window $amplitude]
    set extra [behav::refine $tones $magnitudes 1e6 [expr {$fref / 2}]]
    set refined [behav::transfer_run refine_n$n $fit $band $n $extra $refine_window $amplitude]
    set peak 0.0
    foreach frequency [concat $tones $extra] magnitude [concat $magnitudes $refined] {
        if {$magnitude > $peak} { set peak $magnitude; set peak_frequency $frequency }
    }

    sim::figure band_n$n $band
    sim::figure vctrl_lock_n$n [format %.4f $vctrl]
    sim::figure kappa_n$n [format %.4f [behav::table_kappa $fit $band $vctrl]]
    sim::figure loop_gain_n$n [format %.4f $g]
    sim::figure bw_mhz [format %.3f [expr {[behav::bandwidth $g $fref] / 1e6}]]
    sim::figure peaking_db [format %.3f [expr {20.0 * log10($peak)}]]
    sim::figure peak_mhz_n$n [format %.2f [expr {$peak_frequency / 1e6}]]
    foreach frequency [concat $tones $extra] magnitude [concat $magnitudes $refined] {
        puts [format "transfer_n%d_%dkhz_db = %.3f" $n [expr {round($frequency / 1e3)}] [expr {20.0 * log10($magnitude)}]]
    }
}

sim::figure cpu_loop_s [format %.1f [expr {[sim::cpu_s] - $cpu_fit}]]

# cold start from reset to lock, mdll_ctrl in co-simulation
set cpu_loop [sim::cpu_s]
foreach n {14 16 18} {
    if {[catch {cosim::lock_time $fit $n $cold_cycles} time]} { sim::fail "cold start at N = $n: $time" }
    sim::figure lock_time_n${n}_us [format %.3f $time]
    sim::figure lock_time_us [format %.3f $time]
}
sim::figure cpu_cold_s [format %.1f [expr {[sim::cpu_s] - $cpu_loop}]]

sim::figure cpu_s [sim::cpu_s]
